"""IHP SG13G2, low-voltage devices at 1.2 V."""

from .base import Cut, Device, GmidSweep, Kit, Layers, MetalRoles, Models, Rules, Wire

# Layer numbers from the kit's KLayout layer map, LEF names from its technology LEF, rules from the SG13G2 Layout Rules (named as there, e.g. Gat.c).
LAYERS = Layers(
    active=(1, 0), poly=(5, 0), contact=(6, 0), pplus=(14, 0), nwell=(31, 0),
    metal1=(8, 0), via1=(19, 0), metal2=(10, 0), via2=(29, 0), metal3=(30, 0), via3=(49, 0),
    metal4=(50, 0), via4=(66, 0), metal5=(67, 0), via5=(125, 0), metal6=(126, 0),
    mim=(36, 0), mim_via=(129, 0), mim_bottom="metal5", mim_top="metal6",
    pin_datatype=2, text_datatype=25,
    lef_names={"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4", "metal5": "Metal5",
               "metal6": "TopMetal1"},
)

METAL_ROLES = MetalRoles(local="metal1", bar="metal2", upper="metal3", lower="metal5", track="metal4")

_METAL = Wire(0.20, 0.21, 0.144, wide_space=0.24, huge_space=0.6)
_VIA = Cut(0.19, 0.22, 0.005, 0.05, 0.005, 0.05)

RULES = Rules(
    active_width=0.15, active_space=0.21, active_extension=0.23,
    poly_width=0.13, poly_space=0.18, poly_endcap=0.18, poly_active_space=0.07,
    contact_active_enclosure=0.07, contact_poly_enclosure=0.07, contact_gate_space=0.11, poly_contact_active_space=0.14,
    pplus_active_enclosure=0.18, pplus_gate_enclosure=0.30, pplus_gate_space=0.30,
    pplus_nactive_space=0.18, pplus_tap_enclosure=0.03, pplus_contact_enclosure=0.09, pplus_ncontact_space=0.09,
    nwell_pactive_enclosure=0.31, nwell_tap_enclosure=0.24,
    tap_reach=20.0, tap_contact_reach=6.0,
    mim_width=1.14, mim_space=0.60, mim_area=(1.30, 5625.0), mim_bottom_enclosure=0.60,
    mim_top_space=0.60,
    # Vmim at the pitch of the kit's own cmim cells, with TV1.d's top metal enclosure
    mim_via=Cut(0.42, 0.84, 0.36, 0.36, 0.42, 0.42),
    wires={
        "metal1": Wire(0.16, 0.18, 0.09, wide_space=0.22, huge_space=0.6),
        "metal2": _METAL, "metal3": _METAL, "metal4": _METAL, "metal5": _METAL,
        "metal6": Wire(1.64, 1.64, 0.0),
    },
    cuts={
        "contact": Cut(0.16, 0.18, 0.0, 0.0, 0.0, 0.05),
        "via1": Cut(0.19, 0.22, 0.01, 0.05, 0.005, 0.05),
        "via2": _VIA, "via3": _VIA, "via4": _VIA,
        "via5": Cut(0.42, 0.42, 0.10, 0.10, 0.42, 0.42),
    },
)

# Sizing choices. The wiring figures come from extractions of our own layout of the preamplifier.
SIZING = dict(
    gm_id_input=11.0, gm_id_load1=13.3, gm_id_load2=6.75, gm_id_tail=19.0, gm_id_mirror=8.0, gm_id_follower=14.0,
    l_input=0.13e-6, l_load1=0.13e-6, l_load2=0.18e-6,
    tail_current=565e-6, stage2_current=190e-6, cin=180e-15,
    amp_gap=150e-12, latch_hold=400e-12, latch_time=600e-12,
    gain_margin_db=0.25, r1_max=1.05, r2=0.755,
    sz_width=15.0, v0_switch=77.0, tap_switch=53.0, input_switch=35.0, switch_n_share=0.43, equalizer=8.0,
    s1_width=3.0, sl_width=1.0, inverter_n=0.6, inverter_p=1.2, fanout=3.0,
    cout=25e-15, latch_input=6e-15,
    latch_tail_ratio=2.0, latch_cross_n=1.0, latch_cross_p=2.0, latch_reset=0.5, sr_n=0.6, sr_p=1.0,
    wiring_latch=27e-15, latch_load=22e-15,
    wiring_gate=11.4e-15, wiring_plate=22.1e-15, wiring_stage=22.0e-15, wiring_output=11.3e-15, v0_level=0.6,
    tap_ohms=250.0, iref=50e-6, vcm_margin=0.078, finger_max=2.0, vcml_fraction=0.85,
    # Drivers of VCM and V0 for the array, VCM strong as a source only and V0 both ways. Each line keeps 1 nF,
    # because a sag of more than a few tens of mV leaves the PMOS switches SZ and SV too little drive.
    vcm_drive=dict(tail=0.4e-3, pair=100.0, source_ratio=5.0, sink_ratio=1.0, mirror=6.0, standing=0.15e-3,
                   source=75.0, sink=40.0, boost_tail=0.5e-3, boost_pair=50.0, skew=2.0, boost_ratio=2.0,
                   boost_mirror=30.0, boost_standing=0.0, boost_source=1200.0, boost_sink=0.0, keep=0.1,
                   reservoir=1e-9),
    v0_drive=dict(tail=0.4e-3, pair=100.0, source_ratio=3.0, sink_ratio=3.0, mirror=6.0, standing=0.15e-3,
                  source=75.0, sink=40.0, boost_tail=0.5e-3, boost_pair=50.0, skew=2.0, boost_ratio=2.0,
                  boost_mirror=30.0, boost_standing=20e-6, boost_source=1200.0, boost_sink=600.0, keep=0.1,
                  reservoir=1e-9),
    mirror_pmos_density=30e-6, mirror_nmos_density=60e-6, v0_current=10e-6,
    filter_cap=2e-12, filter_length=2.0, decoupling_cap=5e-12,
)

SG13G2 = Kit(
    name="sg13g2",
    signoff_kit="ihp-sg13g2",
    vdd=1.2,
    nmos=Device("sg13_lv_nmos", "X", "ng", +1, 0.13e-6, 0.15e-6, "@n.{name}.nsg13_lv_nmos", avt=3.9e-3),
    pmos=Device("sg13_lv_pmos", "X", "ng", -1, 0.13e-6, 0.15e-6, "@n.{name}.nsg13_lv_pmos", avt=2.2e-3),
    cap="cap_cmim",
    cap_density=1.5e-3,
    cap_perimeter=40e-12,
    cap_max_side=70.0,
    # cap_carea and cap_cpara of the corner sections in the kit's cornerCAP.lib
    cap_corners={"typ": 1.0, "bcs": 0.9, "wcs": 1.1},
    models=Models(
        folder="ihp-sg13g2/libs.tech/ngspice/models",
        mos_lib="cornerMOSlv.lib",
        mos_section="mos_{process}",
        cap_lib="cornerCAP.lib",
        cap_section="cap_{cap}",
        osdi=("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi",),
    ),
    lengths=(0.13e-6, 0.18e-6, 0.26e-6, 0.5e-6, 1.0e-6),
    gmid=GmidSweep(
        vgs_step=0.01, vgs_points=136,
        vds=(0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35),
        vsb_step=0.15, vsb_points=10,
        width=2e-6, fingers=2,       # 1 um per finger
    ),
    layers=LAYERS,
    metal_roles=METAL_ROLES,
    rules=RULES,
    extra={"sizing": SIZING},
)
