stage-1 and stage-2 array capacitances at the corner, from the charge each bottom plate couples to its top plate
* Each plate is driven in turn with 1 V of AC at 1 MHz while every other node is held at AC ground, and
* the top plate's current gives the coupling. The top plate's own drive gives its total capacitance, and
* what is left over after the plates is its parasitic to ground.
.param freq=1meg

vt1 t1 0 dc 0.8 ac 0
vb13 b13 0 dc 0.8 ac 0
vb12 b12 0 dc 0.8 ac 0
vb11 b11 0 dc 0.8 ac 0
vb10 b10 0 dc 0.8 ac 0
vb1d b1d 0 dc 0.8 ac 0
xc1 t1 b13 b12 b11 b10 b1d 0 cdac1

vt2 t2 0 dc 0.8 ac 0
vb25 b25 0 dc 0.8 ac 0
vb24 b24 0 dc 0.8 ac 0
vb23 b23 0 dc 0.8 ac 0
vb22 b22 0 dc 0.8 ac 0
vb21 b21 0 dc 0.8 ac 0
vb20 b20 0 dc 0.8 ac 0
vb2d b2d 0 dc 0.8 ac 0
xc2 t2 b25 b24 b23 b22 b21 b20 b2d 0 cdac2

.control
let omega = 2 * pi * 1e6
let caps = vector(13)
let k = 0
foreach plate vb13 vb12 vb11 vb10 vb1d vt1
  alter $plate acmag=1
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vt1))) / omega * 1e15
  echo "c1_$plate = $&c"
  let caps[k] = c
  let k = k + 1
  alter $plate acmag=0
  destroy all
end
foreach plate vb25 vb24 vb23 vb22 vb21 vb20 vb2d vt2
  alter $plate acmag=1
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vt2))) / omega * 1e15
  echo "c2_$plate = $&c"
  let caps[k] = c
  let k = k + 1
  alter $plate acmag=0
  destroy all
end
* Each array's largest capacitor against half the sum of its bottom plates, 1 when matched.
let msb1 = 2 * caps[0] / (caps[0] + caps[1] + caps[2] + caps[3] + caps[4])
let msb2 = 2 * caps[6] / (caps[6] + caps[7] + caps[8] + caps[9] + caps[10] + caps[11] + caps[12])
echo "c1_msb_ratio = $&msb1"
echo "c2_msb_ratio = $&msb2"
.endc
.end
