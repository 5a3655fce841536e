# hand-made limits for tests/test_results_table.py
kind = "models"
[[spec]]
name = "t_access"
figure = "read.t_ns"
max = 6
unit = "ns"
[[spec]]
name = "margin"
figure = "read.split_mv"
min = 60
unit = "mV"
[[spec]]
name = "pairs"
figure = "dnu.pairs"
min = 9
unit = "pairs"
stretch = true
