* model tank: reader loop as seen from the coil, and the bank's admittance at every code, at 13.56 MHz
.include $ROOT/benches/field.spice
.include $ROOT/circuits/cap_bank.spice


vsup vdd 0 {vdd}
vrs vrect_src 0 {vrect}
rrs vrect_src vrect 10k

* loop and coil alone; IZ injects the test current for their impedance
xfield fa fb field coffset=0
iz fa fb dc 0 ac 0

* Bank alone, EN and the pump clock high as in a burst. The switch nodes see
* the tank's mean, Vpk/pi for a clamped half-wave, as in the bank deck.
vcode code 0 0
bc0 c0_src 0 V = {vdd}*(floor(v(code)/1 + 0.01) - 2*floor(v(code)/2 + 0.01))
bc1 c1_src 0 V = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bc2 c2_src 0 V = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bc3 c3_src 0 V = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bc4 c4_src 0 V = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
bc5 c5_src 0 V = {vdd}*(floor(v(code)/32 + 0.01) - 2*floor(v(code)/64 + 0.01))
xbc0 c0_src 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbc1 c1_src 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbc2 c2_src 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbc3 c3_src 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbc4 c4_src 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbc5 c5_src 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
vba ba 0 dc {vpk/3.14159265} ac 0.5
vbb bb 0 dc {vpk/3.14159265} ac 0.5 180
xbank ba bb vrect vdd 0 c0 c1 c2 c3 c4 c5 vdd vdd cap_bank

.control
set num_threads=1
save all
setplot new
set keep = $curplot
let w = 2*pi*13.56e6

* Loop: open-circuit voltage from its own source, then impedance
op
let sine = @v.xfield.vsrc[sin]
alter @v.xfield.vsrc[acmag] = sine[1]
alter @vba[acmag] = 0
alter @vbb[acmag] = 0
ac lin 1 13.56e6 13.56e6
let voc = v(fa) - v(fb)
set acplot = $curplot
setplot $keep
let voc = {$acplot}.voc
destroy $acplot
alter @v.xfield.vsrc[acmag] = 0
alter @iz[acmag] = 1
ac lin 1 13.56e6 13.56e6
let zth = v(fb) - v(fa)
set acplot = $curplot
setplot $keep
let zth = {$acplot}.zth
destroy $acplot
alter @iz[acmag] = 0

* Bank at every code
alter @vba[acmag] = 0.5
alter @vbb[acmag] = 0.5
let cbank = vector(64)
let gbank = vector(64)
let code = 0
while code < 64
  alter vcode dc = $&code
  ac lin 1 13.56e6 13.56e6
  let yb = -i(vba)
  set acplot = $curplot
  setplot $keep
  let cbank[code] = imag({$acplot}.yb)/w
  let gbank[code] = real({$acplot}.yb)
  destroy $acplot
  let code = code + 1
end

* A code whose AC run failed leaves a zero and voids every figure
if vecmin(cbank) > 0
  let voc_re = real(voc)
  let voc_im = imag(voc)
  let zth_re = real(zth)
  let zth_im = imag(zth)
  echo "voc_re = $&voc_re"
  echo "voc_im = $&voc_im"
  echo "zth_re = $&zth_re"
  echo "zth_im = $&zth_im"
  let code = 0
  while code < 64
    let c = cbank[code]
    let g = gbank[code]
    echo "c_bank_$&code = $&c"
    echo "g_bank_$&code = $&g"
    let code = code + 1
  end
else
  echo "model_tank: AC failed at some code"
end
.endc
.end
