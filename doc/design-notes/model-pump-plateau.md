# Model: the sub-sampling pump's charge levels off long before the sine's peak

## What failed
model_agreement at tt read 33.2 % against 20 % once the loop bench judged its settling run against the
corner's fitted model (`signoff sim ... loop --corner tt` of 740285d; design note on the corner model's
settling). From the 50 ps preset the transistor loop's phase error falls by an almost constant
2.4-2.6 ps a cycle down to about 10 ps, while the model's falls by 1.4, 3.0, 3.8, 4.3 ps a cycle at
once: the model corrects a large error too hard.

## Cause
The model's pump followed the sine law alone: Q = K_ss / f_fit sin(2 pi f_vco (e - e_static)), whose
peak at tt is 3.83 uA/rad / 122.5 MHz = 31 fC a cycle. The pump does not: in the model bench's walks at
tt (whole run of aadf21d) the charge a cycle levels off at 14.1-14.6 fC some 30 ps either side of the
zero (+13.2, +14.1, +14.6 fC at 37, 46, 55 ps; -14.3, -14.6 fC at -29, -24 ps), where the sine law gives
21 fC, and the sspd bench's walk at tt shows the same plateau out to +66 ps (14.1 fC). A 50 ps error
therefore draws 14 fC a cycle on transistors and 30 fC in the model. The plateau differs by side and
corner: ss levels off at -7.6 and -9.5 fC on the negative side while its positive side still rises at
+14.3 fC; ff at +11.4/+10.3 and -9.2 fC.

Run offline on the loop bench's tt settling errors of 740285d with the corner model of aadf21d and a
symmetric limit on the pump current in its 391 ps window: none 32.2 %, 60 uA 30.2 %, 40 uA 17.1 %,
36 uA 12.2 %, 30 uA 9.6 %, 25 uA 9.9 % (14.3 fC / 391 ps = 36.6 uA).

## Fix
- model/loop.py holds the pump's current to sscp_up_limit_a (into VCTRL) and sscp_dn_limit_a (out of
  it), each None where no walk measured it; the sine law stands below them.
- benches/model.py reads each side's plateau from its two walks (`plateau`: the outermost cycle on that
  side no more than 5 % above the one before it), prints pump_up_plateau_fc and pump_dn_plateau_fc, and
  divides their mean by the pump window.
- model/corners refitted (model bench at tt, ss and ff of commit 0957ae7, `make model-fit`):
  tt +14.1/-14.3 fC, ss no positive plateau (its walks leave that side still rising)/-8.6 fC, ff
  +10.8/-9.2 fC.

The small-signal rows do not move (bw, pm: the same to 4 digits). lock_time moves: 11.66 us at tt
(11.92 before), 10.47 us at ff, and 28.99 us at ss (13.2 before), where the weak negative side slows
the cold start's last approach; the limit is 30 us. The logic rows hold on the refitted corners
(`signoff sim ... logic`: 0 failures, 32 cases). The same offline check with the refitted tt model gives
13.0 %; the loop bench's figures at every corner come from the next whole run.
