import os

from clean import base


def middle():
    from clean import BOTTOM
    return os.sep, base.BOTTOM, BOTTOM
