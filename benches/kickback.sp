kolweave comparator kickback bench
* ----------------------------------------------------------------------------
* kickback.sp
* Differential kickback left on the comparator's inputs by its last decision
* ----------------------------------------------------------------------------
* The comparator sees the antialias cell's output (10 kohm and 1 pF a side at
* the 0.45 V common mode) and decides on the characterisation burst's clock,
* 8 ns apart with 5 ns pulses, on a held input of 0.5 mV and then -0.5 mV.
* After 16 decisions of one sign the residual is the inputs' differential
* voltage 0.6 ns before the next rising edge less the source's: what the
* decisions leave on the next one. kick_cm_mv is the common-mode kick at the
* same instant.

.options reltol=1e-4

* ---------------------------------------------------------------- comparator
xdut       vdd vss clk in_p in_n trim trim enable out strongarm

* ---------------------------------------------------------------- supplies
vdd        vdd 0 {vdd}
vss        vss 0 0
venable    enable 0 {vdd}

* ---------------------------------------------------------------- inputs
* vdiff sets half the differential input
vcommon    common 0 0.45
vdiff      drive_p common dc 0.25m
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
* the burst's clock: an edge every 8 ns from 20 ns, 5 ns high
vclock     clock_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 4.8n 8n)
rclock     clock_source clk 50
cclock     clk 0 15f
cout       out 0 15f

.control
foreach sign 1 -1
  alter vdiff dc = $sign * 0.25e-3
  tran 0.01n 150n 0 0.02n
  let left = (v(in_p) - v(in_n) - 2 * (v(drive_p) - v(common))) * 1e6
  let common_kick = ((v(in_p) + v(in_n)) / 2 - v(common)) * 1e3
  meas tran residual_uv find left at=147.4n
  meas tran kick_mv find common_kick at=147.4n
  meas tran decided find v(out) at=146n
  meas tran supply find v(vdd) at=146n
  * 1 when the decision follows its input
  let right = (decided gt supply / 2) eq ($sign gt 0)
  if $sign > 0
    set residual_high = "$&residual_uv"
    set right_high = "$&right"
  else
    set residual_low = "$&residual_uv"
    set right_low = "$&right"
    set kick = "$&kick_mv"
  end
end
echo "residual_high_uv = $residual_high"
echo "residual_low_uv = $residual_low"
echo "kick_cm_mv = $kick"
echo "decision_high_right = $right_high"
echo "decision_low_right = $right_low"
.endc
.end
