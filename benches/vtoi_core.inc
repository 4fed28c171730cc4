* vtoi block bench circuit
* the block with its bias cell, phi high, va and vb held
vdd vdd 0 {vdd}
* en high (power-down off: the IP runs); enb from the bias cell, as in the top
ven en 0 {vdd}
xb vdd 0 en enb vbn vbp vcas bias
vphi phi 0 {vdd}
vphib phib 0 0
vva va 0 0
vvb vb 0 0
xv vdd 0 en enb vbp vcas phi phib va vb vth vtoi
