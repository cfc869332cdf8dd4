"""xschem sheet for the typed-out cells"""

Z1, Z2, WMIN = 0.34, 0.38, 0.15  # um, kit defaults in sg13g2_moslv_mod.lib


def junction(w, ng):
    """Junction areas (p m^2) and perimeters (um) as the kit's as<=1e-50 branch."""
    wf = max(w / ng, WMIN)
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def fmt(x):
    return ("%.4f" % x).rstrip("0").rstrip(".")


def write(target, script, title, ports, devices, caps, resistors=(), mims=()):
    """Place devices (name, kind, w, l, ng, d, g, s, reason[, body]) on a grid with net labels.

    A device's body defaults to VSS for NMOS and VDD for PMOS. Resistors are (name, a, b, w, l,
    reason[, model]) of model rppd unless named, and mims are kit MIM capacitors (name, top,
    bottom, w, l, reason).
    """
    names = [d[0] for d in devices] + [c[0] for c in caps] + [r[0] for r in resistors] + [m[0] for m in mims]
    assert len(names) == len(set(names)), "duplicate instance names"

    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Written by xschem/%s, edit that script instead} 0 -200 0 0 0.3 0.3 {}" % script]
    out.append("T {%s} 0 -300 0 0 0.6 0.6 {}" % title)
    for i, (name, kind) in enumerate(ports):
        out.append("C {%s.sym} %d -200 0 0 {name=p%d lab=%s}" % (kind, i * 120, i + 1, name))
    label = [0]

    def lab(x, y, net, flip):
        label[0] += 1
        out.append("C {lab_pin.sym} %g %g 0 %d {name=l%d sig_type=std_logic lab=%s}"
                   % (x, y, flip, label[0], net))

    # transistors
    cols = 8
    for i, (name, kind, w, l, ng, d, g, s, reason, *rest) in enumerate(devices):
        x = 200 + (i % cols) * 420
        y = 100 + (i // cols) * 220
        a_s, a_d, p_s, p_d = junction(w, ng)
        model = "sg13_lv_nmos" if kind == "n" else "sg13_lv_pmos"
        body = rest[0] if rest else ("VSS" if kind == "n" else "VDD")
        attrs = ("name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X\n"
                 "format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
                 "as=@as ad=@ad ps=@ps pd=@pd\"\n"
                 "as=%sp ad=%sp ps=%su pd=%su"
                 % (name, fmt(l), fmt(w), ng, model, fmt(a_s), fmt(a_d), fmt(p_s), fmt(p_d)))
        out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {%s}" % (model, x, y, attrs))
        dy = -30 if kind == "n" else 30
        lab(x + 20, y + dy, d, 1)
        lab(x + 20, y - dy, s, 1)
        lab(x - 20, y, g, 0)
        lab(x + 20, y, body, 1)
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x - 90, y + 45))

    # resistors in one row, then the wire estimates
    base = 100 + (len(devices) // cols + 1) * 220
    for i, (name, a, b, w, l, reason, *rest) in enumerate(resistors):
        x = 200 + i * 420
        model = rest[0] if rest else "rppd"
        out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s w=%se-6 l=%se-6 model=%s body=VSS "
                   "spiceprefix=X b=0 m=1}" % (model, x, base, name, fmt(w), fmt(l), model))
        lab(x, base - 30, a, 0)
        lab(x, base + 30, b, 0)
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x - 90, base + 45))
    if resistors:
        base += 220

    # MIM capacitors in one row
    for i, (name, top, bottom, w, l, reason) in enumerate(mims):
        x = 200 + i * 420
        out.append("C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s model=cap_cmim w=%su l=%su m=1 "
                   "spiceprefix=X}" % (x, base, name, fmt(w), fmt(l)))
        lab(x, base - 30, top, 0)
        lab(x, base + 30, bottom, 0)
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x - 90, base + 45))
    if mims:
        base += 220
    for i, (name, a, b, val, reason) in enumerate(caps):
        x = 200 + (i % cols) * 420
        y = base + (i // cols) * 220
        out.append("C {capa.sym} %d %d 0 0 {name=%s m=1 value=%sf footprint=1206 device=\"wire estimate\"}"
                   % (x, y, name, fmt(val)))
        lab(x, y - 30, a, 0)
        lab(x, y + 30, b, 0)
        out.append("T {%s} %d %d 0 0 0.15 0.15 {}" % (reason, x - 90, y + 45))

    open(target, "w").write("\n".join(out) + "\n")
    print(f"wrote {target}")
    print("%d MOSFETs, %d wire caps" % (len(devices), len(caps)))
