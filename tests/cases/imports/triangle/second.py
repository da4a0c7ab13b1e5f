from .third import later

VALUE = 2
