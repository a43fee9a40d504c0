# Only rows held against Magic's devices

[[spec]]
name = "mirror_area"
figure = "mirror_1_1_3.area_um2"
max = 164

[[spec]]
name = "mirror_area_p_1_1"
figure = "mirror_p_1_1_bare.area_um2"
max = 83.4
