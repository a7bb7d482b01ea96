dict create device cap_mim_m3_1 w 3.0 l 3.0 groups {A 8 B 8} rows 8 columns 2 placement cc pads centre row_pitch 6.46 \
    dummies 1 ring none
