# corner that names both a kit corner and a reference
[typ]
process = "mos_tt"
kit_corner = "typ_1p20V_25C"
reference = "typ"
