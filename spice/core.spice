* cuediffdriver core: both amplifier stages and both CM loops

.include stage1.spice
.include stage2.spice
.include cmfb2.spice

.subckt core vdda vssa pd clamp gain inp inn vop von vbn vbp vcm1 vref cm1o cm1i cm2o cm2i
xstage1 vdda vssa pd clamp inp inn o1p o1n vbn vbp vcm1 cm1o cm1i stage1
xstage2 vdda vssa pd clamp gain o1p o1n vop von vref stage2
xcmfb2 vdda vssa pd o1p o1n vop von vref vbn vbp cm2o cm2i cmfb2
.ends core
