Sub-sampling loop, behavioural blocks (development aid, not a sign-off bench)
.param pi=3.14159265358979 vdd=1.8 fref=122.5e6 tref={1/fref} f0=3.92e9 kvco=55e6 vlock=0.85
.param gm=0.15m amp=0.4 tpump=0.4n tap=0.3n preset=50p
.param r1=5.9k c1=75p c2=2.5p r3=2k c3=2.65p

* REFERENCE: rising edges at k*tref + tap define the sampling instants
vref ref 0 pulse(0 {vdd} {20n-tap} 20p 20p {tref/2} {tref})

* QUADRATURE OSCILLATOR: frequency f0 + kvco*(vtune - vlock), amplitude held at 1
.param w0={2*pi*f0} kw={2*pi*kvco}
bx 0 x i = 1p*(-({w0}+{kw}*(v(vtune)-{vlock}))*v(y) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(x))
by 0 y i = 1p*( ({w0}+{kw}*(v(vtune)-{vlock}))*v(x) + 2e9*(1-v(x)*v(x)-v(y)*v(y))*v(y))
cx x 0 1p
cy y 0 1p
* phase set so that the tank crosses zero rising PRESET after the first sampling instant at 20 ns
.param cyc={f0*(20n+preset)}
.param th0={-2*pi*(cyc-floor(cyc))}
.ic v(x)={cos(th0)} v(y)={sin(th0)}
bdiff vd 0 v = {amp}*v(y)

* SAMPLE, HOLD AND PUMP
vsamp samp 0 pulse(0 1 {20n-tap} 20p 20p {tap-40p} {tref})
bhold hold 0 v = v(vd)
shold hold held samp 0 sw
.model sw sw vt=0.5 vh=0 ron=100 roff=1e12
chold held 0 20f
vpw pump 0 pulse(0 1 {20n+0.05n} 20p 20p {tpump} {tref})
bpump 0 vctrl i = -{gm}*v(held)*v(pump)

* FILTER
rr1 vctrl nc1 {r1}
cc1 nc1 0 {c1}
cc2 vctrl 0 {c2}
rr3 vctrl vtune {r3}
cc3 vtune 0 {c3}
.ic v(vctrl)={vlock} v(nc1)={vlock} v(vtune)={vlock}

.tran 2p 1u 0 2p uic
.control
set filetype=binary
run
write ssloop.raw v(x) v(y) v(ref) v(vtune) v(held)
.endc
.end
