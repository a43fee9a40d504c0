# Area specs with an unterminated string

[[spec]]
name = "nbias_ndiode_area
figure = "nbias_ndiode.area_um2"
max = 104.2
