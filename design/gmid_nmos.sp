gm/ID sweep of sg13_lv_nmos, W 10 um, ng 1
xm d g 0 b sg13_lv_nmos w=10u l=0.13u ng=1
vg g 0 dc 0
vd d 0 dc 0.05
vb b 0 dc 0

.control
set wr_singlescale
set appendwrite
shell rm -f sweep.dat

* PSP op values of a kit subcircuit are only kept when saved by instance name
save v(g) v(d) v(b)
save @n.xm.nsg13_lv_nmos[ids] @n.xm.nsg13_lv_nmos[gm] @n.xm.nsg13_lv_nmos[gds]
save @n.xm.nsg13_lv_nmos[gmb] @n.xm.nsg13_lv_nmos[cgg] @n.xm.nsg13_lv_nmos[cgs]
save @n.xm.nsg13_lv_nmos[cgd] @n.xm.nsg13_lv_nmos[vth] @n.xm.nsg13_lv_nmos[vdss]

let points = 0
foreach length 0.13 0.25 0.5 1 2
  let meters = $length*1e-6
  alter n.xm.nsg13_lv_nmos l = $&meters
  foreach vds 0.05 0.1 0.15 0.2 0.4 0.6
    alter vd dc = $vds
    dc vg 0 1.2 0.01
    let lum = v(g)*0 + $length
    let vdscol = v(d)
    let vsbcol = 0 - v(b)
    let vgscol = v(g)
    wrdata sweep.dat lum vdscol vsbcol vgscol @n.xm.nsg13_lv_nmos[ids] @n.xm.nsg13_lv_nmos[gm] @n.xm.nsg13_lv_nmos[gds] @n.xm.nsg13_lv_nmos[gmb] @n.xm.nsg13_lv_nmos[cgg] @n.xm.nsg13_lv_nmos[cgs] @n.xm.nsg13_lv_nmos[cgd] @n.xm.nsg13_lv_nmos[vth] @n.xm.nsg13_lv_nmos[vdss]
    let points = points + length(vgscol)
    destroy dc1
  end
end
print points
.endc
.end
