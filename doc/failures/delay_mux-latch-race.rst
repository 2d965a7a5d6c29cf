O_lo latched the new odd bit
============================

The first local clocks were two inverters after the ``ckd`` pin, loaded by every latch and multiplexer gate, and
they switched 60 ps (``ckdb``) and 113 ps (``ckdl``) after ``ckd``. The odd bit launched by the retime on the
same ``ckd`` edge reached ``O_lo`` 10 ps before it closed, so it held the new bit instead of the previous one,
and ``E_lo`` closed only 4 ps before its new bit. Both local clocks now come from the last line node ``h2``
beside the ``ckd`` driver, and the latches close about 90 ps before data launched on ``ckd`` arrives.
