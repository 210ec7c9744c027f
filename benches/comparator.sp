kolweave comparator offset bench
* ----------------------------------------------------------------------------
* comparator.sp
* StrongARM input offset by binary search on a held input
* ----------------------------------------------------------------------------
* The comparator sees the antialias cell's output impedance on its inputs at
* the comparator common mode, and both trim gates on one DAC mid tap, as the
* regressor comparators do. Each trial holds a differential input from the
* operating point (the reset state) to one decision on the 5 MHz clock's
* edge. offset_mv is the input that must be added to make it decide high
* half the time, so a positive offset favours a high decision.

.options reltol=1e-4

* ---------------------------------------------------------------- comparator
xdut       vdd vss clk in_p in_n trim trim enable out strongarm

* ---------------------------------------------------------------- supplies
vdd        vdd 0 {vdd}
vss        vss 0 0
venable    enable 0 {vdd}

* ---------------------------------------------------------------- inputs
* 0.45 V common mode, 10 kohm and 1 pF a side as at the antialias output;
* vdiff sets half the differential input
vcommon    common 0 0.45
vdiff      drive_p common 0
ediff      drive_n common drive_p common -1
rin_p      drive_p in_p 10k
rin_n      drive_n in_n 10k
cin_p      in_p 0 1p
cin_n      in_n 0 1p

* trim gates on a DAC mid tap, about 4 kohm and its route
vtrim      trim_source 0 0.3
rtrim      trim_source trim 4k
ctrim      trim 0 40f

* ---------------------------------------------------------------- clock and load
* one rising edge at 100 ns through 50 ohm, 1 ns edges
vclock     clock_source 0 pulse(0 {vdd} 100n 1n 1n 98n 200n)
rclock     clock_source clk 50
cclock     clk 0 15f
cout       out 0 15f

.control
* ---------------------------------------------------------------- search
* 16 halvings of +-30 mV leave about 1 uV
let low = -0.03
let high = 0.03
let trial = 0
while trial < 16
  let middle = (low + high) / 2
  let half = middle / 2
  alter vdiff dc = half
  tran 0.02n 130n 0 0.05n
  meas tran decision find v(out) at=125n
  if decision > 0.9
    let high = middle
  else
    let low = middle
  end
  let trial = trial + 1
end
let offset_mv = -1e3 * (low + high) / 2
let bracket_uv = 1e6 * (high - low)
print offset_mv bracket_uv
.endc
.end
