from .. import base
from ..middle import middle

LEAF = (base.BOTTOM, middle)
