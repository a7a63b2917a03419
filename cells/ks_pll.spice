.subckt ks_pll REFIN OUTP OUTN CKLOG DIVCK TAP16 UP DN B0 B1 B2 B3 PRESET SSEN FLLEN DZSEL DIVRST VDD VSS
* REFERENCE
xref REFIN REFCK CKLOG VDD VSS ks_refbuf
Cw_refck REFCK VSS 30f $ wire estimate, 300 um to the SSPD and PFD

* SUB-SAMPLING PATH
xsspd VCOP VCON REFCK Q2 SSEN IBSS VCTRL VDD VSS ks_sspd

* FREQUENCY PATH
xpfd REFCK DIVCK DZSEL DIVRST UP UPB DN DNB VDD VSS ks_pfd
xcp UP UPB DN DNB FLLEN IBCP VCTRL VDD VSS ks_cp
Cw_divck DIVCK VSS 20f $ wire estimate, 200 um from the divider

* FILTER
xlpf VCTRL VTUNE PRESET VDD VSS ks_lpf
Cw_vtune VTUNE VSS 20f $ wire estimate, 200 um to the varactors

* OSCILLATOR
xvco VCOP VCON VTUNE B0 B1 B2 B3 IBVCO SSEN VDD VSS ks_vco
xcoil VCOP VCON VSS ks_coil
Cw_vcop VCOP VSS 20f $ wire estimate, tank routing to three loads
Cw_vcon VCON VSS 20f $ wire estimate, tank routing to three loads

* DIVIDERS
xdiv2 VCOP VCON DIVRST Q2 Q2B VDD VSS ks_div2
xdiv16 Q2 DIVRST DIVCK TAP16 VDD VSS ks_div16

* OUTPUT
xout VCOP VCON OUTP OUTN IBOUT VDD VSS ks_outbuf

* BIAS
xbias IBVCO IBSS IBCP IBOUT VDD VSS ks_bias
.ends ks_pll
