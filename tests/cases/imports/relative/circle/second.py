"""Second"""

NAME = "second"
