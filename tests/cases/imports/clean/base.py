import itertools

BOTTOM = list(itertools.repeat(0, 2))
