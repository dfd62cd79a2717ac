* costherm analog core: the blocks and their connections, no devices of its own
.subckt costherm vdda vssa vddd vssd clk en run chop int_rst bs

* REFERENCE AND FRONT END
xbias vdda vssa en vbp ibias bias
xfrontend vdda vssa vbp ve1 ve8 frontend
xvcm vdda vssa en vcm vcmc vcm

* INTEGRATOR
xopamp vdda vssa en vcm sum out ibias costherm_opamp
xsampler vssa ve1 ve8 vcm sum out d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb sampler

* QUANTIZER
xcomparator vdda vssa en vbp cclk out vcmc sw swb q comparator

* PHASES AND STEERING
xclockgen vddd vssd clk en run chop q int_rst d1 d1b d8 d8b v1 v1b v0 v0b p1e p1eb p2e p2eb rst sw swb cclk bs clockgen
.ends costherm
