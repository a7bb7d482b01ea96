[[goal]]
figure = "footprint_clean.area_um2"
max = half
