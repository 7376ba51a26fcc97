# Floorplan of the header count's tests, bottom-up
core_width_um = 100.0
row_height_um = 2.0

[[region]]
name = "aon"
rows = 1

[[region]]
name = "sw"
rows = 1
