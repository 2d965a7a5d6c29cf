Overlapped instances in the first zcal schematic
================================================

The first ``zcal`` schematic placed the code inverters of the pull-up gates on the same grid as the
step-select inverters, so two inverters and their labels sat on top of each other. xschem joined the
coincident pins, reported ``overlapped instance found`` and ``undriven node: sel_pd_n``, and exited
with status 10, which ``make netlists`` stops on. The select, swap and comparator groups were moved
800 units to the right, and the netlist now comes out with status 0 and no warning.
