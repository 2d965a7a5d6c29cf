The flow takes twice its share of CI
====================================

The plan gives the logic bench and the flow about 10 minutes of CI together. The flow alone took 19
minutes of wall time and 48 CPU minutes on 4 threads. Two thirds of it is routing. The router's pin access
took 8 CPU minutes in global routing and again in detailed routing, and the timing repair in global routing
spent most of its 2 minutes on the ``ck125`` paths that the slow corner misses. Placement without
routability mode cut global placement from 166 to 52 CPU seconds at no cost in routing, since met1 and met2
stay under 40 % used. With the RTL fixed, the repair will end early, and the flow then still needs about 40
CPU minutes, so the CI budget has to grow by about 10 minutes of wall time.
