* cdac weights: each group's step of the floating top plate, as a share of all ten

* Defaults for a run of its own; signoff supplies each corner's values.
.param vrefp=1.4 vcm=0.9
.param tstep=20n

* The top plate starts at vcm (the .ic) and then floats: nothing but the array
* touches it. Each group's bottom plates (bits 8 to 0, then the dummy unit on
* port vcm) go from vcm to vrefp through 50 ohm with 100 ps edges, one group at
* a time, and back before the next, while all the others stay on vcm.
xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd vss cdac
vground vss 0 0
.ic v(top)={vcm}

.subckt group_drive out start=1 vlow=0.9 vhigh=1.4 width=10n
vstep source 0 pwl(0 {vlow} {start} {vlow} {start+100p} {vhigh} {start+width} {vhigh} {start+width+100p} {vlow})
rsource source out 50
.ends group_drive

x8 b8 group_drive start={1*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x7 b7 group_drive start={2*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x6 b6 group_drive start={3*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x5 b5 group_drive start={4*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x4 b4 group_drive start={5*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x3 b3 group_drive start={6*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x2 b2 group_drive start={7*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x1 b1 group_drive start={8*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
x0 b0 group_drive start={9*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}
xd bd group_drive start={10*tstep} vlow={vcm} vhigh={vrefp} width={tstep/2}

* Known charge for the absolute scale: 10 uA for 50 ns (500 fC) into the top
* plate at the end, from an ideal source that adds no capacitance.
iknown 0 top pwl(0 0 {11*tstep} 0 {11*tstep+100p} 10u {11*tstep+50n} 10u {11*tstep+50n+100p} 0)

.option method=gear
.csparam tstep={tstep}
.csparam swing={vrefp-vcm}

.control
save v(top)
let grid = 200p
let tstop = 11*tstep + 60n
tran $&grid $&tstop 0 $&grid

* The top plate on a uniform grid of 200 ps, so that each reading is one
* indexed point: no measure prints a name = number line of its own. A run cut
* short leaves fewer points, and a reading past them counts as failed.
linearize v(top)
let top_grid = v(top)
let points = length(top_grid)

* A group's step is the top plate after it settles high less the top plate
* just before it moves.
let steps = vector(10)
let failed = 0
let k = 0
while k < 10
  let before = floor(((k + 1)*tstep - 1n)/grid + 0.5)
  let after = floor(((k + 1.5)*tstep - 1n)/grid + 0.5)
  if after < points
    let steps[k] = top_grid[after] - top_grid[before]
  else
    let failed = 1
  end
  let k = k + 1
end

* the known charge's step, from the top plate's total capacitance
let before = floor((11*tstep - 1n)/grid + 0.5)
let after = floor((11*tstep + 59n)/grid + 0.5)
let charge_step = 0
if after < points
  let charge_step = top_grid[after] - top_grid[before]
else
  let failed = 1
end

let step_sum = mean(steps)*length(steps)
if failed = 1
  echo "cdac_weights: the run ended early, so no figure is printed"
else
  if step_sum <= 0 or charge_step <= 0 or swing <= 0
    echo "cdac_weights: no step on the top plate, so no figure is printed"
  else
    * weights of bits 8 to 0 (steps[0] to steps[8]) and of the dummy (steps[9])
    let weights = steps/step_sum*512
    let w8 = weights[0]
    let w7 = weights[1]
    let w6 = weights[2]
    let w5 = weights[3]
    let w4 = weights[4]
    let w3 = weights[5]
    let w2 = weights[6]
    let w1 = weights[7]
    let w0 = weights[8]
    let wd = weights[9]

    * the array's step at the carry into bit k: w_k less every lower group
    * and the dummy, over bits 1 to 8
    let dnl = 0
    let lower = wd + w0
    let bit = 1
    while bit <= 8
      let carry = weights[8 - bit] - lower
      if abs(carry) > dnl
        let dnl = abs(carry)
      end
      let lower = lower + weights[8 - bit]
      let bit = bit + 1
    end

    * Total from the known charge (500 fC), the switched part from the sum of
    * the steps (swing*Csum/Ctotal), and the rest is the top plate's own
    * capacitance to nodes that do not switch.
    let total = 500e-15/charge_step
    let switched = total*step_sum/swing
    let parasitic_ff = (total - switched)*1e15

    echo "array_dnl_lsb = $&dnl"
    echo "weight8 = $&w8"
    echo "weight7 = $&w7"
    echo "weight6 = $&w6"
    echo "weight5 = $&w5"
    echo "weight4 = $&w4"
    echo "weight3 = $&w3"
    echo "weight2 = $&w2"
    echo "weight1 = $&w1"
    echo "weight0 = $&w0"
    echo "weight_dummy = $&wd"
    echo "top_parasitic_ff = $&parasitic_ff"
  end
end
.endc

.end
