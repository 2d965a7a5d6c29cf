Clock buffer rise and fall delays differed by 25 ps
===================================================

With a pfet twice the nfet in both stages, ``ck_buf`` took 139 ps to a rising and 164 ps to a falling ``ck_a``
at tt, which would move the ``ckd`` duty cycle by 3 %. The input stage now has a pfet 2.7 times its nfet
(12/4.5 µm) and the branches 18/7.5 µm, which gives 125 and 128 ps with 63 ps edges into four retime clocks and a ``delay_mux`` input.
