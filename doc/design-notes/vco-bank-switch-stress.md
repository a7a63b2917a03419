# VCO bank: gate stress of the on switches

With the nodes of an on switch pulled to 0 V, the gate sat at VDD while drain and source swung to
-0.18 V, so |Vgs| and |Vgd| reached 1.98 V already at tt and would exceed the limit at ff. The on switch
is a virtual ground only for the differential signal. The residual differential swing (about 70 mV on
the MSB) and the tank's common-mode ripple at twice the carrier both reach its nodes.

We hold the on switch nodes at 0.12 VDD (0.22 V at tt) from the bias ladder instead of ground. The
largest stress on a bank switch is now its gate-bulk voltage, which equals VDD (1.89 V at ff).
