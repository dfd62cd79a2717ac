.subckt bias vdda vssa en vbp ibias
.ends
