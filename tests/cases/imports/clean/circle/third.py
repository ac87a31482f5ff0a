"""Third"""

VALUE = 3
