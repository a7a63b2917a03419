.subckt ks_pfd REFCK DIVCK DZSEL UP UPB DN DNB VDD VSS
* PHASE FLOPS
XFU REFCK VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_1 $ D tied high
XFD DIVCK VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_1 $ D tied high

* RESET THROUGH DELAY
* The reset is held back two buffers so that it outlasts the later flop's clock-to-Q
XRN QU QD VSS VSS VDD VDD RN0 sky130_fd_sc_hd__nand2_1 $ both flops set
XRD1 RN0 VSS VSS VDD VDD RN1 sky130_fd_sc_hd__clkbuf_1 $ reset delay
XRD2 RN1 VSS VSS VDD VDD RSTB sky130_fd_sc_hd__clkbuf_1 $ reset delay

* NET ERROR AND DEAD ZONE, UP
* The net error pulse runs down a buffer chain. The zone flop samples it at the narrow or wide
* tap, and the chain end, which arrives after the flop has settled, passes only if it was still high
XEU QD QU VSS VSS VDD VDD EU0 sky130_fd_sc_hd__and2b_1 $ QU without QD
XBU1 EU0 VSS VSS VDD VDD EU1 sky130_fd_sc_hd__clkbuf_1 $ narrow tap
XBU2 EU1 VSS VSS VDD VDD EU2 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU3 EU2 VSS VSS VDD VDD EU3 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU4 EU3 VSS VSS VDD VDD EU4 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU5 EU4 VSS VSS VDD VDD EU5 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU6 EU5 VSS VSS VDD VDD EU6 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU7 EU6 VSS VSS VDD VDD EU7 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU8 EU7 VSS VSS VDD VDD EU8 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU9 EU8 VSS VSS VDD VDD EU9 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU10 EU9 VSS VSS VDD VDD EU10 sky130_fd_sc_hd__clkbuf_1 $ wide tap
XBU11 EU10 VSS VSS VDD VDD EU11 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU12 EU11 VSS VSS VDD VDD EU12 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU13 EU12 VSS VSS VDD VDD EU13 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU14 EU13 VSS VSS VDD VDD EU14 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU15 EU14 VSS VSS VDD VDD EU15 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU16 EU15 VSS VSS VDD VDD EU16 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU17 EU16 VSS VSS VDD VDD EU17 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBU18 EU17 VSS VSS VDD VDD EU18 sky130_fd_sc_hd__clkbuf_1 $ chain end
XMU EU1 EU10 DZSEL VSS VSS VDD VDD CKU sky130_fd_sc_hd__mux2_1 $ zone select
XQU CKU EU0 VDD VSS VSS VDD VDD KU sky130_fd_sc_hd__dfrtp_1 $ pulse still high at t_dz
XGU EU18 KU VSS VSS VDD VDD UPB sky130_fd_sc_hd__nand2_2 $ delayed pulse if qualified
XIU UPB VSS VSS VDD VDD UP sky130_fd_sc_hd__inv_2 $ true output, one stage after UPB

* NET ERROR AND DEAD ZONE, DN
XED QU QD VSS VSS VDD VDD ED0 sky130_fd_sc_hd__and2b_1 $ QD without QU
XBD1 ED0 VSS VSS VDD VDD ED1 sky130_fd_sc_hd__clkbuf_1 $ narrow tap
XBD2 ED1 VSS VSS VDD VDD ED2 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD3 ED2 VSS VSS VDD VDD ED3 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD4 ED3 VSS VSS VDD VDD ED4 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD5 ED4 VSS VSS VDD VDD ED5 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD6 ED5 VSS VSS VDD VDD ED6 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD7 ED6 VSS VSS VDD VDD ED7 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD8 ED7 VSS VSS VDD VDD ED8 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD9 ED8 VSS VSS VDD VDD ED9 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD10 ED9 VSS VSS VDD VDD ED10 sky130_fd_sc_hd__clkbuf_1 $ wide tap
XBD11 ED10 VSS VSS VDD VDD ED11 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD12 ED11 VSS VSS VDD VDD ED12 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD13 ED12 VSS VSS VDD VDD ED13 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD14 ED13 VSS VSS VDD VDD ED14 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD15 ED14 VSS VSS VDD VDD ED15 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD16 ED15 VSS VSS VDD VDD ED16 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD17 ED16 VSS VSS VDD VDD ED17 sky130_fd_sc_hd__clkbuf_1 $ delay stage
XBD18 ED17 VSS VSS VDD VDD ED18 sky130_fd_sc_hd__clkbuf_1 $ chain end
XMD ED1 ED10 DZSEL VSS VSS VDD VDD CKD sky130_fd_sc_hd__mux2_1 $ zone select
XQD CKD ED0 VDD VSS VSS VDD VDD KD sky130_fd_sc_hd__dfrtp_1 $ pulse still high at t_dz
* DNB is taken one stage after DN, the reverse of the up side, so that in the pump each
* dummy switch moves before its output switch on both sides
XGD ED18 KD VSS VSS VDD VDD DNN sky130_fd_sc_hd__nand2_2 $ delayed pulse if qualified
XID DNN VSS VSS VDD VDD DN sky130_fd_sc_hd__inv_2 $ true output
XJD DN VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2 $ complement, one stage after DN

.ends ks_pfd
