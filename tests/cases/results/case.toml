# hand-made configuration for tests/test_results_table.py (paths from tests/cases/results)
include = "limits.toml"
name = "case"
[[spec]]
name = "offset_mean"
figure = "offset.mv"
min = -10
max = 10
unit = "mV"
samples = 50
statistic = "mean"

[[spec]]
name = "slack"
figure = "seq_flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
