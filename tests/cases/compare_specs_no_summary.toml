# An own area row for a cell that has no summary

[[spec]]
name = "mirror_moscap_area"
figure = "mirror_moscap.area_um2"
max = 300.5

[[spec]]
name = "mirror_absent_area"
figure = "mirror_absent.area_um2"
max = 120
