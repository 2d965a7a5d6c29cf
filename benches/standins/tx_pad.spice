* tx_pad stand-in: pad capacitance only (bench only)
.subckt tx_pad pad core vdd vss
Rm pad core 0.5
Cp pad 0 200f
.ends tx_pad
