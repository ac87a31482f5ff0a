* Load resistance of the typical corner
.param rload_value = 1k
