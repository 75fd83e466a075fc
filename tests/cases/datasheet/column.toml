# Known-answer configuration for tests/test_datasheet_tables.py
kind = "analog"

[[corner]]
name = "typical"

[[bench]]
name = "layout_rules"
command = "true"
cell = "sram_column_sense"

[[spec]]
name = "distance"
figure = "layout_rules.distance_um"
max = 20.0
unit = "um"
about = "Distance on the drawn cell"
