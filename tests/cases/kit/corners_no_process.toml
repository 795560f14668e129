# corner without a process
[typ]
kit_corner = "typ_1p20V_25C"
