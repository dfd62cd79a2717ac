costherm 1024-cycle conversion
.param lenhi=1 lenlo=0
.param cycles=1024
.include $ROOT/circuits/costherm.spice
.include $ROOT/benches/sensor.inc
.include $ROOT/benches/conversion.inc
.end
