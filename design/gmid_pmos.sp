gm/ID sweep of sg13_lv_pmos, W 10 um, ng 2
xm d g 0 b sg13_lv_pmos w=10u l=0.13u ng=2
vg g 0 dc 0
vd d 0 dc -0.05
vb b 0 dc 0

.control
set wr_singlescale
set appendwrite
shell rm -f sweep.dat

* PSP op values of a kit subcircuit are only kept when saved by instance name
save v(g) v(d) v(b)
save @n.xm.nsg13_lv_pmos[ids] @n.xm.nsg13_lv_pmos[gm] @n.xm.nsg13_lv_pmos[gds]
save @n.xm.nsg13_lv_pmos[gmb] @n.xm.nsg13_lv_pmos[cgg] @n.xm.nsg13_lv_pmos[cgs]
save @n.xm.nsg13_lv_pmos[cgd] @n.xm.nsg13_lv_pmos[vth] @n.xm.nsg13_lv_pmos[vdss]

* Voltages are written sign-flipped (VSG, VSD, VBS) so the columns read as for
* the NMOS. The source is at ground, so vsb -0.58 puts the well 0.58 V below it.
let points = 0
foreach length 0.13 0.25 0.5 1 2
  let meters = $length*1e-6
  alter n.xm.nsg13_lv_pmos l = $&meters
  foreach vsb 0 -0.3 -0.42 -0.45 -0.58 -0.65
    alter vb dc = $vsb
    foreach vds 0.05 0.1 0.15 0.2 0.4 0.6
      let drain = 0 - $vds
      alter vd dc = $&drain
      dc vg 0 -1.2 -0.01
      let lum = v(g)*0 + $length
      let vdscol = 0 - v(d)
      let vsbcol = v(b)
      let vgscol = 0 - v(g)
      wrdata sweep.dat lum vdscol vsbcol vgscol @n.xm.nsg13_lv_pmos[ids] @n.xm.nsg13_lv_pmos[gm] @n.xm.nsg13_lv_pmos[gds] @n.xm.nsg13_lv_pmos[gmb] @n.xm.nsg13_lv_pmos[cgg] @n.xm.nsg13_lv_pmos[cgs] @n.xm.nsg13_lv_pmos[cgd] @n.xm.nsg13_lv_pmos[vth] @n.xm.nsg13_lv_pmos[vdss]
      let points = points + length(vgscol)
      destroy dc1
    end
  end
end
print points
.endc
.end
