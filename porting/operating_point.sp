hawfold operating point of each device group, follower at 0.9 V
.include cells/hawfold.spice
.include benches/sampler.spice

* SUPPLIES
vdd vdd 0 {vdd}
vref vref 0 {vdd}
ibias vref ibias 1u
ven en 0 {vdd}
vlp lp 0 {lp*vdd}

* FOLLOWER, SWITCH CLOSED
vin src 0 0.9
rsrc src inp 1k
xdut vdd 0 en lp ibias inp out out hawfold
xload out hold vdd 0 vdd 0 sampler

.control
* DEVICES
* Each kit device is a subcircuit around one M card, so a probe names the card inside it.
* Multi-unit groups are probed at their first unit.
set names = ( m1a )
set paths = ( xdut.xcore.xin.xm1a_1.msky130_fd_pr__nfet_01v8_lvt )
set names = ( $names m1b )
set paths = ( $paths xdut.xcore.xin.xm1b_1.msky130_fd_pr__nfet_01v8_lvt )
set names = ( $names m0 )
set paths = ( $paths xdut.xcore.xin.xm0_1.msky130_fd_pr__nfet_01v8 )
set names = ( $names m0c )
set paths = ( $paths xdut.xcore.xin.xm0c.msky130_fd_pr__nfet_01v8 )
set names = ( $names m3a )
set paths = ( $paths xdut.xcore.xmir.xm3a_1.msky130_fd_pr__pfet_01v8_lvt )
set names = ( $names m3b )
set paths = ( $paths xdut.xcore.xmir.xm3b_1.msky130_fd_pr__pfet_01v8_lvt )
set names = ( $names m3c )
set paths = ( $paths xdut.xcore.xmir.xm3c_1.msky130_fd_pr__pfet_01v8_lvt )
set names = ( $names m11a )
set paths = ( $paths xdut.xcore.xmir.xm11a.msky130_fd_pr__pfet_01v8_lvt )
set names = ( $names m11b )
set paths = ( $paths xdut.xcore.xmir.xm11b.msky130_fd_pr__pfet_01v8_lvt )
set names = ( $names m5 )
set paths = ( $paths xdut.xcore.xout.xm5.msky130_fd_pr__pfet_01v8 )
set names = ( $names m7 )
set paths = ( $paths xdut.xcore.xout.xm7.msky130_fd_pr__nfet_01v8 )
set names = ( $names m9 )
set paths = ( $paths xdut.xcore.xout.xm9.msky130_fd_pr__nfet_01v8 )
set names = ( $names md )
set paths = ( $paths xdut.xbias.xmd.msky130_fd_pr__nfet_01v8 )
set names = ( $names mpb )
set paths = ( $paths xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8_lvt )
set names = ( $names mob )
set paths = ( $paths xdut.xbias.xmob.msky130_fd_pr__pfet_01v8 )
set names = ( $names mnb )
set paths = ( $paths xdut.xbias.xmnb.msky130_fd_pr__nfet_01v8 )
set names = ( $names mcb )
set paths = ( $paths xdut.xbias.xmcb.msky130_fd_pr__nfet_01v8 )
let count = $#names

* OPERATING POINT
let failed = 0
if $#paths <> count
  echo "operating bench: $#paths device paths for $&count names"
  let failed = 1
end
op
let out_v = v(out)
echo "out_v = $&out_v"
if abs(out_v - 0.9) > 0.02
  echo "operating bench: out settled at $&out_v V, not at 0.9 V"
  let failed = 1
end

* DEVICE FIGURES
* A probe of a missing device prints nothing and leaves the vector as it was, so every
* vector is reset to a sentinel first and checked after.
let k = 1
while k <= count
  set name = $names[$&k]
  set path = $paths[$&k]
  let id = 1e99
  let gm = 1e99
  let vgs = 1e99
  let vth = 1e99
  let vds = 1e99
  let vdsat = 1e99
  let id = @m.{$path}[id]
  let gm = @m.{$path}[gm]
  let vgs = @m.{$path}[vgs]
  let vth = @m.{$path}[vth]
  let vds = @m.{$path}[vds]
  let vdsat = @m.{$path}[vdsat]
  if abs(id) > 1e98 or gm > 1e98 or abs(vgs) > 1e98 or abs(vth) > 1e98 or abs(vds) > 1e98 or abs(vdsat) > 1e98
    echo "operating bench: no operating point read for $name"
    let failed = 1
  else
    let id_ua = abs(id)*1e6
    let gm_id = gm/abs(id)
    let vov_mv = (abs(vgs) - abs(vth))*1e3
    let vds_margin_mv = (abs(vds) - abs(vdsat))*1e3
    echo "id_ua_$name = $&id_ua"
    echo "gm_id_$name = $&gm_id"
    echo "vov_mv_$name = $&vov_mv"
    echo "vds_margin_mv_$name = $&vds_margin_mv"
  end
  let k = k + 1
end

if failed
  echo "operating bench: a figure is missing"
  quit 1
end
.endc
.end
