ks_sscp: output current against held difference, at the ends of the VCTRL range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/ks_sscp.spice
.param supply=1.8 cm=0.5
.temp 27

VDD VDD 0 {supply}
VSS VSS 0 0
VDIFF DIFF 0 0
EINP INP 0 value={cm - v(diff)/2}
EINN INN 0 value={cm + v(diff)/2}
VPUMP PUMP 0 {supply}
VSSEN SSEN 0 {supply}
* ks_bias sources 20 uA
IBSS VDD IBSS 20u
VCTRL VCTRL 0 0.9

XCP INP INN PUMP SSEN IBSS VCTRL VDD VSS ks_sscp

.control
foreach vc 0.35 0.9 1.35
  alter vctrl dc = $vc
  dc vdiff -0.1 0.1 0.01
  let gm = deriv(i(vctrl))
  echo "vctrl $vc"
  print i(vctrl)[10] gm[10] i(vctrl)[0] i(vctrl)[20]
end
alter vpump dc = 0
dc vdiff -0.1 0.1 0.1
print i(vctrl)
.endc
.end
