"""Planted package"""

from .first import NAME
