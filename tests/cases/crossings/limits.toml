kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[bench]]
name = "startup"
deck = "startup.sp"

[[spec]]
name = "iref_settling"
figure = "startup.iref_settle_us"
max = 20
unit = "us"
about = "time from enable until the reference current stays within 1% of final"

[[spec]]
name = "frontend_settling"
figure = "startup.vfe_settle_us"
max = 20
unit = "us"
about = "time from enable until every front-end voltage stays within 1 mV of final"

[[spec]]
name = "iref_settling_mismatch"
figure = "startup.iref_settle_us"
max = 20
unit = "us"
samples = 10
about = "reference start-up and settling with device mismatch"

[[spec]]
name = "powerdown_current"
figure = "powerdown.idd_na"
max = 300
unit = "nA"
corners = ["tt"]
reason = "stated at one corner"
about = "analog supply current with the sensor disabled"

[[spec]]
name = "comparator_5mv"
figure = "comparator.wrong_5mv"
max = 0
unit = "count"
about = "wrong decisions at +5 and -5 mV"

[[spec]]
name = "comparator_offset_mismatch"
figure = "comparator.offset_mv"
max = 50
unit = "mV"
samples = 5
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"
about = "magnitude of the comparator's input offset with device mismatch"
