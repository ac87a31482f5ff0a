"""First"""

from . import second

NAME = "first"
