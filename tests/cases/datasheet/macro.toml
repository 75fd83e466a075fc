# Known-answer configuration for tests/test_datasheet_tables.py
include = "tests/cases/datasheet/locked.toml"

[[corner]]
name = "slow_hot"

[[bench]]
name = "column_bench"
command = "true"
cell = ["sram_bitcell", "sram_column_sense"]

[[bench]]
name = "cell_bench"
deck = "none.sp"
cell = ["sram_bitcell"]

[[bench]]
name = "model_compare"
command = "true"
cell = ["sram_column_sense"]

[[bench]]
name = "column_trim"
command = "true"
cell = ["sram_column_sense"]

[[bench]]
name = "trim_step"
command = "true"
cell = ["sram_column_sense"]

[[spec]]
name = "spread"
figure = "column_bench.spread_mv"
stretch = true
statistic = "3sigma"
unit = "mV"
about = "Reported spread"
samples = 2
corners = ["typical"]
