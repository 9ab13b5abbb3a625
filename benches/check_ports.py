#!/usr/bin/env python3
"""Check that an xschem netlist defines its block with the agreed port order."""
import sys
from pathlib import Path

PORTS = {
    "kq_pfd": "ref fb up dn vdd vss",
    "kq_lshift": "in out outb vdd vcc vss",
    "kq_cp": "up upb dn dnb code0 code1 code2 code3 code4 code5 iref out vdd vcc vss",
    "kq_filter": "vtune vc1 vss",
    "kq_vpreset": "vtune vc1 lo mid hi iref vdd vcc vss",
    "kq_ring": "vtune b0 b1 b2 b3 en byp ibias outp outn vdd vcc vss",
    "kq_qdiv": "ckp ckn ip in qp qn ibias vcc vss",
    "kq_div2": "inp inn outp outn ibias vcc vss",
    "kq_div2_load": "inp inn ibias vcc vss",
    "kq_outbuf": "inp inn outp outn ibias vcc vss",
    "kq_sampler_in": "inp inn ibias vcc vss",
    "kq_cml2cmos": "inp inn ibias out vdd vcc vss",
    "kq_tspc_div": "in s0 s1 out vdd vss",
    "kq_bias": "en ib_ring ib_qdiv ib_div2 ib_load ib_outi ib_outq ib_c2c "
               "iref_cp iref_pre vdd vcc vss",
}


def subckt_line(text):
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words
    return None


def main(path):
    netlist = Path(path)
    if not netlist.is_file():
        sys.exit(f"{path}: no netlist was written")
    cell = netlist.stem
    words = subckt_line(netlist.read_text())
    if words is None:
        sys.exit(f"{path}: no .subckt line")
    if words[1] != cell:
        sys.exit(f"{path}: defines {words[1]}, expected {cell}")
    want = PORTS[cell].split()
    got = [w for w in words[2:] if "=" not in w]
    if got != want:
        sys.exit(f"{path}: ports {' '.join(got)}, expected {' '.join(want)}")


if __name__ == "__main__":
    main(sys.argv[1])
