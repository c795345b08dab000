* handover: MB2 to MB1 handover of the follower sinks, tt and 27 C
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.2

* R-2R ladders, shunt 2R then series R per section, output on the last R
.subckt ladder2 in out
Rshunt0 in 0 300
Rseries0 in node1 150
Rshunt1 node1 0 300
Rseries1 node1 out 150
.ends

.subckt ladder4 in out
Rshunt0 in 0 300
Rseries0 in node1 150
Rshunt1 node1 0 300
Rseries1 node1 node2 150
Rshunt2 node2 0 300
Rseries2 node2 node3 150
Rshunt3 node3 0 300
Rseries3 node3 out 150
.ends

.subckt ladder6 in out
Rshunt0 in 0 300
Rseries0 in node1 150
Rshunt1 node1 0 300
Rseries1 node1 node2 150
Rshunt2 node2 0 300
Rseries2 node2 node3 150
Rshunt3 node3 0 300
Rseries3 node3 node4 150
Rshunt4 node4 0 300
Rseries4 node4 node5 150
Rshunt5 node5 0 300
Rseries5 node5 out 150
.ends

* follower: gate coupling and bias, native device, own sink
.subckt follower lnaout source vdd
Cgate lnaout gate 1p
Rbias gate bias 100k
Vbias bias 0 0.8
XM vdd gate source 0 sky130_fd_pr__nfet_03v3_nvt W=100 L=0.5 nf=10
.ends

Vdd vdd 0 {vdd}
Vdrive lnaout 0 dc 0 ac 1

XB1 lnaout source1 vdd follower
XB2 lnaout source2 vdd follower
XB3 lnaout source3 vdd follower
XB4 lnaout source4 vdd follower

* sinks never go to 0 A, because an unloaded native source has no DC path
Isink1 source1 0 1n
Isink2 source2 0 3m
Isink3 source3 0 1n
Isink4 source4 0 1n

Cblock1 source1 rfout 12p
Cblock2 source2 ladder2in 4p
Cblock3 source3 ladder4in 4p
Cblock4 source4 ladder6in 4p
Xladder2 ladder2in rfout ladder2
Xladder4 ladder4in rfout ladder4
Xladder6 ladder6in rfout ladder6
Rload rfout 0 50

.control
* I1 moves from MB2 to MB1 as VCTRL would; the first pass holds the sum at 3 mA,
* the second holds I2 at 3 mA up to I1 = 2.7 mA and then ramps it out
let total = 3m
let floor = 1n
let step = 30u
let shaped = 0
while shaped le 1
  let gain = vector(101)
  let index = 0
  while index le 100
    let ione = index*step
    let itwo = total - ione
    if shaped
      let itwo = (total - ione)*10
      if ione lt 2.7m
        let itwo = total
      end
    end
    let ione = ione + floor*(ione lt floor)
    let itwo = itwo + floor*(itwo lt floor)
    alter Isink1 dc = $&ione
    alter Isink2 dc = $&itwo
    op
    ac lin 1 500meg 500meg
    let point = db(v(rfout)/v(lnaout))
    set acplot = $curplot
    setplot const
    let gain[index] = {$acplot}.point
    destroy all
    let index = index + 1
  end

  * largest fall from any lower I1 to any higher one
  let peak = gain[0]
  let peak_index = 0
  let drop = 0
  let drop_peak = 0
  let index = 1
  while index le 100
    if gain[index] gt peak
      let peak = gain[index]
      let peak_index = index
    end
    if peak - gain[index] gt drop
      let drop = peak - gain[index]
      let drop_peak = peak_index
    end
    let index = index + 1
  end
  let drop_from_ma = drop_peak*step*1000
  let gain_start = gain[0]
  let gain_end = gain[100]
  if shaped
    echo "shaped_worst_drop_db = $&drop"
    echo "shaped_drop_from_i1_ma = $&drop_from_ma"
  else
    echo "sum_gain_i1_0_db = $&gain_start"
    echo "sum_gain_i1_3ma_db = $&gain_end"
    echo "sum_worst_drop_db = $&drop"
    echo "sum_drop_from_i1_ma = $&drop_from_ma"
  end
  let shaped = shaped + 1
end
.endc
.end
