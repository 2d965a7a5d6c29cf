First clock edge after start-up is 38 ps late
=============================================

An MIM unit that is switched off leaves its switch node floating at 0 V after the operating point. The first
time its line node falls, the switch node goes about 1.4 V below ground, the off nfet conducts, and the edge
sees the full capacitor, so at code 0 the first rising edge of ``ckd`` came 38 ps late. The node pumps itself
to about -0.3 V in that edge and later edges move by less than 0.5 ps a cycle. The sweep therefore measures
the first falling edge and the second rising edge. A series nfet switch avoided the pumping but left its
capacitor short of a full charge at ss, where rising edges still moved by 1.7 ps a cycle.
