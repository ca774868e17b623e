* Ideal reference for the ladder bench's tests: 0.4 V as soon as en is high,
* with the nodes that the bench's nodesets name
.subckt vref vdd vss en vref ibias
evref vref vss en vss 0.22222222
rpbias pbias vss 1meg
rnbias nbias vss 1meg
rncas ncas vss 1meg
rx x vss 1meg
rg g vss 1meg
rsu su vss 1meg
ribias ibias vss 1meg
.ends vref
