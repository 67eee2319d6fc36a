* rangeflip frame benches: the preset operating point
* vg begins at the typical-corner trim for iped and is released at t = 0. Frame
* benches then calibrate briefly before their frames; the offset bench, one clear
* and one frame, starts from this value alone.
.param vgset = {1.1 + (iped/pedcode - 3.19e-6)/6.4e-6}
.ic v(xdut.xpedestal.vg)={vgset} v(xdut.xinverting.ni)={0.55*vdd}
