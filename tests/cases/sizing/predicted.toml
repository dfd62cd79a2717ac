[predicted.tt]
process = "tt"
vdd = 1.8
temp_c = 25
gain_db = 78.0
gbw_hz = 1.07e7

[predicted.ss_cold]
process = "ss"
vdd = 1.62
temp_c = -20
gain_db = 78.5
gbw_hz = 1.05e7
