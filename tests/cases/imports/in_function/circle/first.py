"""First"""

from circle import second
