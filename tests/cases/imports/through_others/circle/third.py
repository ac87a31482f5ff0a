"""Third"""

try:
    from circle import first
except ImportError:
    first = None
