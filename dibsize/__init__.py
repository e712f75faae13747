"""Sizing of SKY130 analog blocks from gm/ID tables and design equations."""

__version__ = "0.0.1"
