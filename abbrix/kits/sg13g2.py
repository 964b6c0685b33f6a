"""IHP SG13G2, low-voltage devices at 1.2 V."""

from .base import Device, Kit, Models

SG13G2 = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    vdd=1.2,
    nmos=Device("sg13_lv_nmos", "X", "ng", +1, 0.13e-6, 0.15e-6, "@n.{name}.nsg13_lv_nmos"),
    pmos=Device("sg13_lv_pmos", "X", "ng", -1, 0.13e-6, 0.15e-6, "@n.{name}.nsg13_lv_pmos"),
    cap="cap_cmim",
    cap_density=1.5e-3,
    cap_perimeter=40e-12,
    models=Models(
        folder="ihp-sg13g2/libs.tech/ngspice/models",
        mos_lib="cornerMOSlv.lib",
        mos_section="mos_{process}",
        cap_lib="cornerCAP.lib",
        cap_section="cap_{cap}",
        osdi=("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",),
    ),
    lengths=(0.13e-6, 0.18e-6, 0.26e-6, 0.5e-6, 1.0e-6),
)
