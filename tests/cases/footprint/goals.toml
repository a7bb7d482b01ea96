[[goal]]
figure = "footprint_clean.area_um2"
max = 0.5

[[goal]]
figure = "footprint_over.area_um2"
max = 0.499

[[goal]]
figure = "footprint_left.area_um2"
max = 0.5

[[goal]]
figure = "footprint_right.area_um2"
max = 0.5

[[goal]]
figure = "footprint_pad_mirrored.area_um2"
max = 0.5

[[goal]]
figure = "footprint_pad_top.area_um2"
max = 0.5

[[goal]]
figure = "footprint_pad_bottom.area_um2"
max = 0.5

[[goal]]
figure = "footprint_no_boundary.area_um2"
max = 0.5
