"""Planted case that does not parse as Python"""

def broken(:
    return
