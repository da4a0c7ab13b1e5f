import clean.sub.leaf
from . import middle
from .sub import leaf


def top():
    return middle.middle(), leaf.LEAF, clean.sub.leaf.LEAF
