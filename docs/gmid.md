# sg13_hv gm/Id curves

The OTA of `docs/ota-design.md` is sized by gm/Id from curves of the kit's own sg13_hv devices.
The bench `benches/gmid.sp.j2` holds single devices of W = 10 um and ng = 1 at |VDS| = 1.0 V,
with source and body at their rail, and sweeps VGS from 0 to 2.0 V in 5 mV steps. It reads id, gm, gds, the gate
capacitance and vth from each device's operating point and writes one curve file per device. The
gate capacitance Cgg is the PSP model's intrinsic cgg plus the overlaps cgsol and cgdol, and
fT = gm / (2 pi Cgg). You can read Id/W, gm/gds and fT for a chosen gm/Id from the plots or
from the table below, and scale W from Id/W.

| run | command, from the project's root |
|---|---|
| curves | `python3 -m withhold.gmid docs/img` (tt, ss_hot and ff_cold from `signoff/corners.toml`, run folders in build/gmid/, writes the plots and prints both tables) |
| check | `python3 -m pytest -q tests/test_gmid.py` (the curve reader, and the NMOS L = 0.5 um curve against a second op-point run at VGS = 0.8 V) |

Read-off values at tt, from run curves:

| device | L (um) | gm/Id (1/V) | Id/W (uA/um) | gm/gds | fT (GHz) | VGS (V) |
|---|---|---|---|---|---|---|
| NMOS | 0.5 | 8 | 6.87 | 48 | 4.31 | 0.863 |
| NMOS | 0.5 | 12 | 2.40 | 51 | 2.41 | 0.755 |
| NMOS | 0.5 | 16 | 1.01 | 53 | 1.46 | 0.693 |
| NMOS | 1 | 8 | 2.73 | 101 | 1.00 | 0.844 |
| NMOS | 1 | 12 | 0.93 | 113 | 0.55 | 0.734 |
| NMOS | 1 | 16 | 0.39 | 124 | 0.34 | 0.672 |
| PMOS | 0.5 | 8 | 1.61 | 203 | 1.16 | 0.826 |
| PMOS | 0.5 | 12 | 0.55 | 238 | 0.64 | 0.716 |
| PMOS | 0.5 | 16 | 0.22 | 255 | 0.37 | 0.650 |
| PMOS | 1 | 8 | 0.77 | 678 | 0.29 | 0.853 |
| PMOS | 1 | 12 | 0.27 | 875 | 0.17 | 0.746 |
| PMOS | 1 | 16 | 0.11 | 1006 | 0.10 | 0.680 |

The values are read on the strong-inversion side of each curve, above the peak of gm/Id, and
VGS is the magnitude. In run check the curve's gm/Id at VGS = 0.8 V (10.00 /V) matches the second
op-point run within 0.2 %, and its fT (3.17 GHz) matches the model's own fug within 0.2 %.

The bench also prints gm/Id at Id/W = 1 and 10 uA/um for both devices at L = 0.5 um, and the
threshold shift of the body-effect device, at each corner of run curves:

| corner | NMOS, 1 uA/um (1/V) | NMOS, 10 uA/um (1/V) | PMOS, 1 uA/um (1/V) | PMOS, 10 uA/um (1/V) | dVth at VSB = 0.5 V (mV) |
|---|---|---|---|---|---|
| tt | 16.1 | 6.82 | 9.66 | 3.46 | 102 |
| ss_hot | 13.9 | 5.89 | 8.55 | 3.04 | 108 |
| ff_cold | 18.9 | 8.00 | 11.1 | 3.99 | 96.9 |

These are the figures gmid_n050_j1, gmid_n050_j10, gmid_p050_j1, gmid_p050_j10 and
dvth_nb050_mv. Of these three corners, ss_hot gives the lowest gm/Id at a given Id/W, so you
should size for gm at ss_hot.

## Body effect

In the OTA the input pair's source sits about 0.5 V above VSS. The bench therefore adds one NMOS
of L = 0.5 um with VSB = 0.5 V (dashed in the NMOS plots). Its threshold is 102 mV higher at tt
(run curves), so you need about 0.11 V more VGS for the same gm/Id. Its gm/Id against Id/W stays
close to the VSB = 0 curve. At gm/Id = 12 /V it carries 2.49 uA/um instead of 2.40 uA/um, with
gm/gds of 46 instead of 51 (run curves, build/gmid/tt/gmid_nb050.txt).

## Plots

![gm/Id against Id/W, NMOS](img/gmid_nmos_gmid.png)

![gm/Id against Id/W, PMOS](img/gmid_pmos_gmid.png)

![gm/gds against gm/Id, NMOS](img/gmid_nmos_gain.png)

![gm/gds against gm/Id, PMOS](img/gmid_pmos_gain.png)

![fT against gm/Id, NMOS](img/gmid_nmos_ft.png)

![fT against gm/Id, PMOS](img/gmid_pmos_ft.png)

Every plot is made by run curves and names it in its footer. The curves are at tt, one per L, with
L = 0.5 um also drawn dotted at ss_hot and ff_cold.

## Model behaviour to keep in mind

- gm/Id peaks near VGS = 0.45 V (28.6 /V for the NMOS and 25.6 /V for the PMOS at L = 0.5 um,
  tt) and falls again below it. This happens below 0.005 uA/um, far under any bias of the OTA.
- The PMOS gives 4 to 8 times the gm/gds of an NMOS of the same L at |VDS| = 1.0 V (238
  against 51 at L = 0.5 um and gm/Id = 12 /V). Check the PMOS loads at their real VDS before
  you count on this.
- L = 0.45 um gives the NMOS less gm/gds than L = 0.5 um (44 against 51 at 12 /V), and
  L = 0.40 um does the same for the PMOS (144 against 238).
- gds stays positive over every sweep at all three corners. fT keeps rising up to VGS of 1.6 V
  or more, where gm/Id is below 1.5 /V, so it has no peak inside the plotted range.
