"""Telescopic OTA core."""

from __future__ import annotations

from withhold.magic import Placed
from withhold.primitives.matched_pair import finger_row, matched_pair
from withhold.primitives.tgate import tgate

NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def ncas() -> Placed:
    return matched_pair(NMOS, 10.0, 0.5, 8, ("OUTN", "GCN", "XN"), ("OUTP", "GCP", "XP"), name="ota_ncas")


def pcas() -> Placed:
    return matched_pair(PMOS, 10.0, 0.5, 8, ("OUTN", "GPN", "YN"), ("OUTP", "GPP", "YP"), name="ota_pcas")


def pload() -> Placed:
    return matched_pair(PMOS, 9.38, 1.0, 8, ("YN", "VBP", "VDD"), ("YP", "VBP", "VDD"), name="ota_pload")


def tail() -> Placed:
    return finger_row(NMOS, 10.0, 1.0, 16, ("TAIL", "CMFB_TP", "VSS"), name="ota_tail")


def tg_cmfb() -> Placed:
    return tgate(w_n=0.5, l_n=0.45, fingers_n=1, w_p=1.3, l_p=0.4, fingers_p=1, name="tg_cmfb")
