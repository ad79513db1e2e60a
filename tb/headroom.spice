Liltrim top segment current at trim and at full scale
.include $ROOT/tb/array_fixture.spice
.include $ROOT/tb/leaf_array.spice
vsupply vdd 0 {vdd}

* array from the leaf cells, so segment 15's switch current can be probed
xcore vout vref go1 gd1 go2 gd2 go3 gd3 go4 gd4 go5 gd5 go6 gd6 go7 gd7 go8 gd8 go9 gd9 go10 gd10 go11 gd11 go12 gd12 go13 gd13 go14 gd14 go15 gd15
+ gm0 ga0 gm1 ga1 gm2 ga2 gm3 ga3 gm4 ga4 gm5 ga5
+ rep_n dump_n cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 vb vc vdd 0 leaf_array
.control
save vout vref vdd @m.xcore.xseg15.xmso.msky130_fd_pr__pfet_01v8_lvt[id]

* code 0 in conversion
op
let tmp = v(vdd)
set vv = $&tmp
let tmp = v(vout)
set v_zero = $&tmp

* full scale, then segment 15 alone off
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter vgo$k dc = 0
  alter vgd$k dc = $vv
end
foreach j 0 1 2 3 4 5
  alter vgm$j dc = 0
  alter vga$j dc = $vv
end
op
let tmp = v(vout)
set v_full = $&tmp
let tmp = abs(@m.xcore.xseg15.xmso.msky130_fd_pr__pfet_01v8_lvt[id])
set i_full = $&tmp
alter vgo15 dc = $vv
alter vgd15 dc = 0
op
let tmp = v(vout)
set v_full_less15 = $&tmp

* trim: LSB cells onto the replica, segment 15 alone on the main ladder
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alter vgo$k dc = $vv
  alter vgd$k dc = 0
end
foreach j 0 1 2 3 4 5
  alter vgm$j dc = $vv
  alter vga$j dc = 0
end
alter vrep_n dc = 0
alter vdump_n dc = $vv
op
let tmp = v(vout)
set v_trim_empty = $&tmp
alter vgo15 dc = 0
alter vgd15 dc = $vv
op
let tmp = v(vout)
set v_trim15 = $&tmp
let tmp = abs(@m.xcore.xseg15.xmso.msky130_fd_pr__pfet_01v8_lvt[id])
set i_trim = $&tmp

let lsb_mv = ($v_full - $v_zero) / 1023 * 1000
let seg_trim_lsb = ($v_trim15 - $v_trim_empty) * 1000 / lsb_mv
let seg_full_lsb = ($v_full - $v_full_less15) * 1000 / lsb_mv
* the row takes the segment's own current; the step also holds the other segments' output conductance
let step_shift_lsb = abs(seg_trim_lsb - seg_full_lsb)
* LSB as a current, through the ladder resistance that segment 15 sees
let lsb_ua = lsb_mv * $i_trim * 1e3 / ($v_trim15 - $v_trim_empty)
let current_shift_lsb = abs($i_trim - $i_full) * 1e6 / lsb_ua
let full_scale_v = $v_full - $v_zero
echo "full_scale_v = $&full_scale_v"
echo "lsb_mv = $&lsb_mv"
echo "seg_trim_lsb = $&seg_trim_lsb"
echo "seg_full_lsb = $&seg_full_lsb"
echo "step_shift_lsb = $&step_shift_lsb"
echo "current_shift_lsb = $&current_shift_lsb"
.endc
.end
