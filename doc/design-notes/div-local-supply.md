# Dividers: local supply for the edge overshoot at ff

## Cause
Every fast CMOS node in the dividers overshoots its rail when the input of its driver switches.
The overshoot grows with the input slope and was 70 to 160 mV at ff (1.89 V, -40 C), which leaves
no room under the 1.98 V gate limit once a gate and a drain move apart. MIM loads on every node of
the divide-by-16 cut the worst figure only to 2.00 V and stopped its first stage at 2.15 GHz at ss.

A plain resistor drop of about 0.1 V in front of ks_div2 met the limit at ff but cost the TSPC its
speed at 1.71 V and -40 C. With 1 fF of estimated wire on every node it divided by 3 at 3.92 GHz
there, inside the operating range.

## Fix
Both dividers run from a local supply VDDI with a MIM decoupling capacitor.
- ks_div2 has a 60 Ohm res_high_po feed and a shunt clamp, an NMOS whose gate sits at 0.49 of
  VDDI. The clamp holds VDDI near 1.79 V at ff and draws little where VDD is lower. The drop is
  97 mV at ff, 67 mV at tt, 61 mV at ss and 48 mV at 1.71 V and -40 C. The input inverters draw a
  steady current, so the drop holds during reset as well.
- ks_div16 has a 150 Ohm feed. Its stages draw no steady current, so a 6 kOhm bleed holds 65 mV of
  drop in reset. Without it VDDI would return to VDD in reset and the first edges after release
  would run at the full supply. While running, the drop moves between 80 and 150 mV.

The clamp costs about 0.45 mA at tt and 1.2 mA at ff, and the bleed 0.3 mA. ks_div2 now takes
1.94 mW at tt and ks_div16 0.67 mW, inside their 2.0 mW and 1.0 mW budgets. DIVCK and TAP16
swing to VDDI, about 0.1 V short of VDD.
