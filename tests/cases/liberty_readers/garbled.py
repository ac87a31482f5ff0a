"""Planted: a file that does not parse as Python"""

def broken(:
    return
