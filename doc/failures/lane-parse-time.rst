Lane netlist read in quadratic time
===================================

A lane deck that stopped at 0.1 ns still took 487 CPU seconds and 4.1 GB, so about a sixth of the
first lane's CPU time went into reading the netlist before the first time step. Decks of plain
``nfet_01v8`` instances showed why. With the kit's combined library and ngspice's default mode, 800
instances took 19 s to read, 1600 took 69 s and 3200 took 259 s, because every instance gets its own
copy of a binned model and the copies are searched one by one. The kit ships its own ngspice start-up
file (``libs.tech/ngspice/spinit``), which sets the compatibility mode ``hsa`` and ``ng_nomodcheck``.
Every bench now copies it beside its deck as ``.spiceinit``. The lane's netlist is then read in 32 s
and 3.1 GB. The delay sweep at tt gave the same delays to 1 fs for all 64 codes with and without it.
