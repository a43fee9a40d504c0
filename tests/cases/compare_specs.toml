# Area specs for the compare tests

# rows held against Magic's devices
[[spec]]
name = "mirror_area"
figure = "mirror_1_1_3.area_um2"
max = 164
unit = "um2"

[[spec]]
name = "mirror_area_1_8"
figure = "mirror_1_8_bare.area_um2"
max = 319.6
unit = "um2"

# a limit on another figure of an own cell
[[spec]]
name = "nbias_ndiode_width"
figure = "nbias_ndiode.width_um"
max = 20
unit = "um"

# own area rows
[[spec]]
name = "nbias_ndiode_area"
figure = "nbias_ndiode.area_um2"
max = 104.2
unit = "um2"

[[spec]]
name = "mirror_moscap_area"
figure = "mirror_moscap.area_um2"
max = 300.5
unit = "um2"
