* Second level, read through the first level
.param second_level = 2
