# Each row of a kind names a device type (nfet, pfet), the ring that must enclose it and
# the supply label its strap must reach. A p ring is tap under psdm outside nwell, an n
# ring is tap under nsdm inside nwell. A kind with no rows is known and needs no ring.

kind csinv {
    nfet p VGND
    pfet n VPB
}

kind vtc_pair {
    nfet p VGND
    pfet n VPB
}

kind saff {
    nfet p VGND
    pfet n VPB
}

kind mirror {
    nfet p VGND
    pfet n VPB
}

kind vdcell {
    nfet p VGND
    pfet n VPB
}
