kolweave dac11 static transfer, read at the output
* ----------------------------------------------------------------------------
* dac.sp
* Static transfer of dac11 over all 2048 codes
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vdd         vdd        0 {vdd}
vss         vss        0 0

* String ends as the bias block sets them, 25 uA with the ends at 0.10 and
* 0.50 V. The block itself is left out because its mirrors would add a third
* to the cost of every point.
vtop_source top_source 0 0.525
vbot_source bot_source 0 0.075
rtop        top_source top    1k
rbot        bot_source bottom 1k

* ---------------------------------------------------------------- selects
* The sweep drives every select line as the engine would: even tap index,
* odd tap index and fine code, the fine code reversed on odd segments.
* Behavioural selects computed from one swept code were tried and left
* false operating points at ss, so the lines are sources that the sweep
* alters.
vselect14   select14   0 0
vselect13   select13   0 0
vselect12   select12   0 0
vselect11   select11   0 0
vselect10   select10   0 0
vselect9    select9    0 0
vselect8    select8    0 0
vselect7    select7    0 0
vselect6    select6    0 0
vselect5    select5    0 0
vselect4    select4    0 0
vselect3    select3    0 0
vselect2    select2    0 0
vselect1    select1    0 0
vselect0    select0    0 0
vselect_b14 select_b14 0 {vdd}
vselect_b13 select_b13 0 {vdd}
vselect_b12 select_b12 0 {vdd}
vselect_b11 select_b11 0 {vdd}
vselect_b10 select_b10 0 {vdd}
vselect_b9  select_b9  0 {vdd}
vselect_b8  select_b8  0 {vdd}
vselect_b7  select_b7  0 {vdd}
vselect_b6  select_b6  0 {vdd}
vselect_b5  select_b5  0 {vdd}
vselect_b4  select_b4  0 {vdd}
vselect_b3  select_b3  0 {vdd}
vselect_b2  select_b2  0 {vdd}
vselect_b1  select_b1  0 {vdd}
vselect_b0  select_b0  0 {vdd}

* ---------------------------------------------------------------- device
x1 vdd vss
+ select14 select13 select12 select11 select10 select9 select8 select7
+ select6 select5 select4 select3 select2 select1 select0
+ select_b14 select_b13 select_b12 select_b11 select_b10 select_b9 select_b8
+ select_b7 select_b6 select_b5 select_b4 select_b3 select_b2 select_b1
+ select_b0 top bottom out mid dac11

* steering pair gates and wire, the largest of the three loads
cout        out        0 0.6p
cmid        mid        0 0.6p

* Newton tolerances sit far below one LSB (about 195 uV), and gmin is lowered
* so that junction shunts do not bow the fine string. The simulator's HSPICE
* mode solves every operating point from scratch. Its direct Newton attempt
* fails here after about 100 iterations, so it is skipped and gmin is
* stepped in decades of 100, which takes about 37 iterations a code at tt
* and 140 at ss. Device bypass is left off because it gave false operating
* points at ss.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15
.option noopiter gminfactor=100

* 1 in a mismatch sample
.csparam sampled = {MC_MM_SWITCH}

* ---------------------------------------------------------------- sweep
* The nominal run at each corner reads every code at out, beside the
* fine-string node that the code selects. That costs 3 to 12 minutes a run,
* too much for the mismatch samples, which read the 64 fine-string nodes at
* one operating point a segment. Mismatch does not change which node the
* tree passes, and tree_errors shows at every corner that the tree passes
* the selected node to out.
.control
set numdgt=10
set wr_singlescale
let supply   = @vdd[dc]
let codes    = vector(2048)
let strings  = vector(2048)
let outputs  = vector(2048)
let stride   = 1 + 63 * sampled
let previous = 0
let code     = 0

while code < 2048

  * tap indices and fine code of this code
  let segment = floor(code / 64)
  let fine    = code - 64 * segment
  let node    = fine + (segment - 2 * floor(segment / 2)) * (63 - 2 * fine)
  let word    = 1024 * floor((segment + 1) / 2) + 64 * floor(segment / 2) + node

  * alter the select lines that change
  let bit = 0
  while bit < 15
    let high = floor(word / 2 ^ bit) - 2 * floor(word / 2 ^ (bit + 1))
    let was  = floor(previous / 2 ^ bit) - 2 * floor(previous / 2 ^ (bit + 1))
    if high <> was
      let level_true  = high * supply
      let level_false = (1 - high) * supply
      alter vselect$&bit dc = $&level_true
      alter vselect_b$&bit dc = $&level_false
    end
    let bit = bit + 1
  end
  let previous = word

  op

  * one level a code, or a whole segment from its string nodes
  if sampled = 0
    let strings[$&code] = v(x1.fine$&node)
    let outputs[$&code] = v(out)
  else
    let fine = 0
    while fine < 64
      let node  = fine + (segment - 2 * floor(segment / 2)) * (63 - 2 * fine)
      let index = code + fine
      let strings[$&index] = v(x1.fine$&node)
      let fine = fine + 1
    end
  end

  destroy all
  let code = code + stride
end

* one line a code: code, string level, and out where it was read
setscale codes
if sampled = 0
  wrdata dac_levels.txt strings outputs
else
  wrdata dac_levels.txt strings
end
.endc

.end
