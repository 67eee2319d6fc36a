Device spectra in blocks, in the raw layout of the noise bench
* Two blocks and the bench load one node with 1.6 pF, the frame case's C_f, which sets the output
* noise below 1 GHz. Each resistor's 4kT/R, referred back through C_f, is white.
i1 0 out dc 0 ac 1
xdut out dut
rload out 0 800meg
c1 out 0 1.6p
.subckt dut out
xota out ota_block
xpedestal out pedestal_block
.ends
.subckt ota_block out
r1 out 0 100meg
.ends
.subckt pedestal_block out
r1 out 0 400meg
.ends
.options temp=85
.control
set num_threads=1
noise v(out) i1 dec 20 100k 2g 1
setplot previous
write noise_baseline.raw all
write noise_signal.raw all
.endc
.end
