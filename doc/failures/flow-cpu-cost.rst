The flow takes twice its share of CI
====================================

The plan gives the logic bench and the flow about 10 minutes of CI together. The flow alone took 19
minutes of wall time and 48 CPU minutes on 4 threads. Two thirds of it is routing. The router's pin access
took 8 CPU minutes in global routing and again in detailed routing, the same on one thread as on four, and
the timing repair in global routing spent most of its 2 minutes on the ``ck125`` paths that the slow corner
misses. Placement without routability mode and at a target density of 0.45 instead of 0.55 cut global
placement from 166 to 52 CPU seconds, and detailed routing stayed about as long (1785 against 1711 CPU
seconds). With the RTL fixed the repair should end early, which leaves about 45 CPU minutes, so the plan's
CI budget for the logic and the flow has to grow.
