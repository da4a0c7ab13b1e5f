import triangle.second

VALUE = 1
