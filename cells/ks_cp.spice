.subckt ks_cp UP UPB DN DNB FLLEN IBCP VCTRL VDD VSS
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W/nf + 0.29)*nf (W total, um)

* BIAS MIRRORS
XM1 IBCP IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ input diode, 25 uA
XM2 PG IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ 25 uA into the PMOS diode
XM3 PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ PMOS diode, 25 uA
XM4 TN IBCP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ NMOS-input buffer tail, 25 uA
XM5 TP PG VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ PMOS-input buffer tail, 25 uA
* The buffer tails grow from 25 to 100 uA while the pump runs, so that the dummy node follows
* VCTRL against the up/down imbalance at the ends of the range
XM24 TN IBCP NTE VSS sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=8.7 as=8.7 pd=63.5 ps=63.5 $ extra NMOS tail, 75 uA
XM25 NTE FLLEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ extra tail enable
XM26 TP PG PTE VDD sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=34.8 as=34.8 pd=247 ps=247 $ extra PMOS tail, 75 uA
XM27 PTE FLLENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ extra tail enable

* ENABLE
XM31 FLLENB FLLEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable complement
XM32 FLLENB FLLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable complement
XM6 NGS FLLEN IBCP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink gate pass
XM7 NGS FLLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink gate off
* PG sits near 0.7-1 V, too low for a PMOS pass alone at the cold corner, so the pass is a full gate.
* It is small so that PGS, parked at VDD, spills into PG slowly: a fast spill coupled through the
* tails' gates and lifted TP and PTE above VDD (1.99 V at ff)
XM8 PGS FLLENB PG VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source gate pass, slow spill
XM30 PGS FLLEN PG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source gate pass, NMOS half
XM9 PGS FLLEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ source gate off
* Gate caps hold the source gates against the drain swing coupled through Cgd
XC2 NGS VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ sink gate cap, 3.5 pF
XC3 VDD PGS sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ source gate cap, 3.5 pF

* PUMP CURRENT SOURCES
* Long channels and no cascode, because 0.35 V is all the headroom left at either end of the range
XM10 NP PGS VDD VDD sky130_fd_pr__pfet_01v8 w=800 l=1 nf=80 ad=232 as=232 pd=1.65e+03 ps=1.65e+03 $ 20x, 0.5 mA source
XM11 NN NGS VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=1 nf=40 ad=58 as=58 pd=423 ps=423 $ 20x, 0.5 mA sink

* SWITCH DRIVE
* The dummy switches take UP and DNB straight from the PFD and the output switches take them
* one gate later, so each dummy moves first at both edges. With FLLEN low the output switches
* stay open and the dummy switches closed, so both sources hang on the dummy node and the output
* switches see almost no drain-source voltage. UPB and DN are not used here
XG1 GUPSW UP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ up switch gate, nand
XG2 GUPSW FLLEN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ up switch gate, nand
XG3 GUPSW UP GUP1 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ up switch gate, nand
XG4 GUP1 FLLEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ up switch gate, nand
XG5 GDN1 DNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ down switch gate, nor
XG6 GDNSW FLLENB GDN1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ down switch gate, nor
XG7 GDNSW DNB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ down switch gate, nor
XG8 GDNSW FLLENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down switch gate, nor
XC4 GDN1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ holds the stack node against DNB

* STEERING SWITCHES
XM12 VCTRL GUPSW NP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ up switch, small drop at 1.35 V
XM13 VDUM UP NP VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ up dummy, matched
XM14 VCTRL GDNSW NN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3 $ down switch, small drop at 0.35 V
XM15 VDUM DNB NN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.3 ps=26.3 $ down dummy, matched

* DUMMY NODE BUFFER
* Two 5-transistor amplifiers with tied outputs follow VCTRL from 0.35 V to 1.35 V at 1.71 V,
* the PMOS pair covering the low end and the NMOS pair the high end
XM16 AN VCTRL TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ NMOS pair, plus input
XM17 VDUM VDUM TN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3 $ NMOS pair, minus input
XM18 AN AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ mirror load diode
XM19 VDUM AN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ mirror load output
XM20 AP VCTRL TP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ PMOS pair, plus input
XM21 VDUM VDUM TP VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6 $ PMOS pair, minus input
XM22 AP AP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ mirror load diode
XM23 VDUM AP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2 $ mirror load output
* The dummy node cap carries the steered charge of one pulse while the buffer catches up
XC1 VDUM VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4 $ 20 pF dummy reservoir
.ends ks_cp
