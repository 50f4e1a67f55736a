* cuediffdriver top: bias, core and feedback network

.subckt cuediffdriver vdda vssa vip vin vop von vref pd clamp gain bias_ok
xbias vdda vssa pd bias_ok vbn vbp vcm1 bias
xcore vdda vssa pd clamp gain inp inn vop von vbn vbp vcm1 vref cm1 cm1 cm2 cm2 core
xfbnet vdda vssa gain vip vin inp inn vop von fbnet
.ends cuediffdriver
