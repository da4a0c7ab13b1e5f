"""Two modules that import each other, one of them inside a function, as prs.py and check.py once did."""
