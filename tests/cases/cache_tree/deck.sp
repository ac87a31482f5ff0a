* Deck reading the tt section of a small model library
.lib "lib/models.lib" tt
vsupply vdd 0 1.8
rload vdd 0 1k
.end
