"""Second"""

from circle import third

VALUE = 1
