"""Modules in layers, each joined by another form of import, and none in a circle."""

from clean.base import BOTTOM
