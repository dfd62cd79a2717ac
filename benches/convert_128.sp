costherm 128-cycle conversion
.param lenhi=0 lenlo=0
.param cycles=128
.include $ROOT/circuits/costherm.spice
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/conversion.inc
.end
