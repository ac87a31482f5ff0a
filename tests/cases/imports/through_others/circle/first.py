"""First"""

from circle.second import VALUE
