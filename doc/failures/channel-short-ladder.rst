Channel ladder with the physical R and G was too coarse
========================================================

A four-section ladder of 60 ps carrying the line's own R and G could not follow the line,
because R at 1.25 GHz is several times ωL of 60 ps of line. Measured from the high-frequency
delay, the skin and dielectric loss also carry as much excess phase as loss, so each section
held about 35 ps and the loss was 0.3 Np high at 5 GHz. The ladder now starts with equal series
and shunt weights, so it stays at the mode impedance with only 8 ps of delay, and three
sections match the reference S21 within 0.025.
