"""The analog loop as the logic sees it, one reference period a call."""

from dataclasses import dataclass, field

from .loop import Loop


@dataclass
class Cycle:
    f_vco: float                  # mean over the period, Hz
    vtune: float                  # at the period's end, V
    phase_error_s: float          # at this period's sampling instant
    tap16_edges: list = field(default_factory=list)   # TAP16 rising edges, s from the REFCK edge
    divck_edge: float | None = None                   # first DIVCK rising edge in the period
    up_width_s: float = 0.0       # UP output passing the selected zone, within the period
    dn_width_s: float = 0.0


class Plant:
    """Filter, VCO, dividers, PFD and both pumps, started cold (filter discharged, dividers held)."""

    def __init__(self, params, f_ref, divider_offset_s=0.0, vtune0=0.0):
        self.params = params
        self.loop = Loop(params, f_ref, vtune0, divider_offset_s=divider_offset_s)
        self.loop.hold_dividers()
        self.held = True

    def cycle(self, band, preset, fllen, ssen, dzsel, div_rst):
        """Advance one reference period with the logic's outputs held over it."""
        if div_rst and not self.held:
            self.loop.hold_dividers()
        elif not div_rst and self.held:
            self.loop.release_dividers()
        self.held = bool(div_rst)

        zone = "wide" if dzsel else "narrow"
        result = self.loop.step(int(band), ssen=bool(ssen), fllen=bool(fllen), zone=zone, preset=bool(preset))
        return Cycle(f_vco=result["f_vco"], vtune=result["vtune"], phase_error_s=result["phase_error_s"],
                     tap16_edges=result["tap16_edges"], divck_edge=result["divck_edge"],
                     up_width_s=result["up_width_s"], dn_width_s=result["dn_width_s"])

    @property
    def time_s(self):
        return self.loop.cycle_index * self.loop.period
