Driver groups drawn as single legs in the mismatch run
=====================================================

The driver's binary groups were ``sst_seg`` instances weighted by ``m``, with ``mult=1`` on every kit
device inside. ngspice scales the currents by ``m``, but the kit divides a device's mismatch by the
square root of its ``mult``, so every group was one draw with the sigma of a single leg, eight times too
wide for the group of 64 (R5-10). Nominal figures cannot show this. The mismatch run of bench ``driver``
at tt showed it in samples that stored the same code: the twelve at pull-up code 81 spread over 0.42 Ohm
in ``zout_up_ohm``.

``sst_seg`` now takes a parameter ``units`` and passes it to every kit device's ``mult`` (and the wire
capacitors' ``m``), and ``wire_drv`` and the benches pass ``units`` instead of ``m``. Since xschem writes
no parameters on a top-level ``.subckt`` line, ``make netlists`` adds ``units=1`` after it. The nominal
figures of benches ``driver`` and ``deemph`` did not move, and the same twelve samples now spread over
0.12 Ohm.
