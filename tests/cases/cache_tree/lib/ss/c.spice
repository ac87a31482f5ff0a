* Read only by the ss section
.param slow_only = 3
