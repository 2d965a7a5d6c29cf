NAND coarse steps were too long for a 6-bit line
================================================

A pair of NAND2 gates at fan-out one takes 70 ps at tt in SKY130, and an inverter pair 51 ps, so no coarse
step of two inverting stages comes near the 24 to 36 ps that eight NAND steps of eight fine steps need. A
return-path NAND line with three NAND gates a cell gave 73 to 101 ps a step, alternating between rise and fall
because the turn-around path changes polarity from cell to cell. A NAND and inverter chain with a tap selector
reached 55 to 62 ps, which forced 16 fine steps a coarse step, but NAND delay grows 1.31 times from tt to ss
while an RC step with MIM load grows 1.20 times, so the code 15 to 16 step reached 15 ps at ss and went
negative at ff. We now make every step from switched MIM loads on three inverting pairs (1 to 8, 16 and 32
units), which track each other within 1 ps at every corner.
