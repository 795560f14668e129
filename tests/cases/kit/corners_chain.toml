# scaled corner that rests on another scaled corner
[typ]
process = "mos_tt"
kit_corner = "typ_1p20V_25C"

[ro_ss]
process = "mos_ss"
reference = "typ"

[ro_ro]
process = "mos_ff"
reference = "ro_ss"
