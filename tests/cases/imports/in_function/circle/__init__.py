"""Planted package"""
