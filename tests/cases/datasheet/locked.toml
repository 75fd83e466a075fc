# Known-answer configuration for tests/test_datasheet_tables.py
kind = "models"

[[corner]]
name = "typical"

[[corner]]
name = "slow_cold"

[[spec]]
name = "least_wins"
figure = "column_bench.low_mv"
min = 10.0
unit = "mV"
about = "Row with a lower limit"
samples = 2

[[spec]]
name = "greatest_wins"
figure = "cell_bench.high_ns"
max = 4.0
unit = "ns"
about = "Row with an upper limit"
corners = ["slow_cold"]

[[spec]]
name = "nearest_wins"
figure = "column_bench.offset_mv"
min = -6.0
max = 6.0
unit = "mV"
about = "Row with both limits"
samples = 2

[[spec]]
name = "model_row"
figure = "model_compare.error_pct"
max = 15.0
unit = "%"
about = "Row of the model"
