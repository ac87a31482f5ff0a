* Load resistance of the slow corner
.param rload_value = 2k
