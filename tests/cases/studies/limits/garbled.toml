# Made-up limits file that is not TOML: a number with two decimal points.
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8.0
temp = 25
