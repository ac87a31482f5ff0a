* Deck that loads one OSDI module and reads the tt section of a small model library
.control
pre_osdi module.osdi
.endc
.lib "../cache_tree/lib/models.lib" tt
vsupply vdd 0 1.2
rload vdd 0 1k
.end
