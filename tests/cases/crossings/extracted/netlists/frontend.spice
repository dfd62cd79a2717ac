* frontend, extracted
.subckt frontend vdda vssa vbp ve1 ve8
.ends
