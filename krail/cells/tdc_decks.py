from krail import ngspice
from krail.cells import ctrl, tdc, tdcskew

GENERATED_BY = "krail size dldo"
TRIM_TAPS = 3
GATE_CELLS = 3
CLEAR_LOADS = 7
TRAIN_PULSES = 9
TRAIN_SPACING_NS = 5.0
EDGE_NS = 0.04
FIRST_NS = 3.0
STEP = "50p"


def header(library, point, title):
    return (f"* {GENERATED_BY}: {title} at {point['name']}, VIN {point['vin']:g} V\n{library}\n"
            f".include {ctrl.cell_spice()}\n.temp {point['temp']:g}\n")


def supply(vin):
    # the skew cell's bias node carries the mirror's gates and settles over microseconds from 1 uA, so the runs
    # start from the operating point, not from a rising supply
    return f"vin vin 0 {vin:g}"


def ring(prefix, entry, back, clear, ibias):
    """the ring's cells as in krail_tdc, entered on A1, with A2 on back and B1 on clear"""
    lines = []
    for k, (cell, net) in enumerate(tdc.RING):
        before = entry if k == 0 else f"{prefix}{tdc.RING[k - 1][1]}"
        out = f"{prefix}{net}"
        if k == 0:
            lines.append(f"x{prefix}{k} {out} {before} {back} {clear} vin 0 {cell}")
        elif cell == tdcskew.NAME:
            lines.append(f"x{prefix}{k} {before} {out} {ibias} vin 0 {cell}")
        else:
            lines.append(f"x{prefix}{k} {out} {before} vin 0 {cell}")
    last = f"{prefix}{tdc.RING[-1][1]}"
    return lines + [f"x{prefix}lb {prefix}lb {last} vin 0 sg13g2_buf_1",
                    f"x{prefix}lc {prefix}lc {last} 0 vin vin 0 sg13g2_dfrbpq_1"]


def unrolled(prefix, source, ibias):
    """the ring opened at its entry, A2 at VSS, with the last node loaded as in the ring"""
    last = f"{prefix}{tdc.RING[-1][1]}"
    return ring(prefix, source, "0", "vin", ibias) + [f"x{prefix}la {prefix}la 0 {last} vin vin 0 sg13g2_o21ai_1"]


def pulses(vin, widths, first_ns=FIRST_NS):
    points = [(0.0, 0.0)]
    for k, width in enumerate(widths):
        start = first_ns + k * TRAIN_SPACING_NS
        points += [(start, 0.0), (start + EDGE_NS, vin), (start + EDGE_NS + width * 1e9, vin),
                   (start + 2 * EDGE_NS + width * 1e9, 0.0)]
    return " ".join(f"{t:.5f}n {v:g}" for t, v in points)


def width(name, node, half, after):
    return (f"meas tran {name}_r when v({node})={half:g} rise=1 td={after}\n"
            f"meas tran {name}_f when v({node})={half:g} fall=1 td={after}\n"
            f"let {name} = {name}_f - {name}_r")


def delay(name, start, end, half, edge, after="0"):
    return (f"meas tran {name} trig v({start}) val={half:g} {edge}=1 td={after} "
            f"targ v({end}) val={half:g} {edge}=1 td={after}")


def deck(title, lines, stop_ns, measures, fields):
    text = "\n".join(lines) + f"\n.control\nset num_threads=1\ntran {STEP} {stop_ns:.3f}n\n" + "\n".join(measures) \
        + "\n" + "\n".join(f"print {name}" for name in fields) + "\n.endc\n.end\n"
    return ngspice.Deck(title, text, fields, 1, named=True)


def closed(prefix, entry, clear, ibias):
    """the ring as in krail_tdc, entered on A1 and cleared by clear low"""
    return ring(prefix, entry, f"{prefix}{tdc.RING[-1][1]}", clear, ibias)


def turn_widths(name, node, half, after, turns):
    lines = []
    for k in range(1, turns + 1):
        lines.append(f"meas tran {name}{k}_r when v({node})={half:g} rise={k} td={after}")
        lines.append(f"meas tran {name}{k}_f when v({node})={half:g} fall={k} td={after}")
        lines.append(f"let {name}{k} = {name}{k}_f - {name}{k}_r")
    return lines


TURNS = 2


def turn_pulse(vin):
    """a pulse of two turns or more that stays shorter than the ring period"""
    return 1.6e-9 if vin < 1.1 else 1.0e-9


def turn_deck(library, point, sizes):
    """one pulse around the closed ring: its width after the skew cell at each of the first turns"""
    vin, half = point["vin"], point["vin"] / 2
    lines = [header(library, point, "turns of the ring")] + tdcskew.estimated_lines(sizes)
    lines += [supply(vin), "ib vin ib 1u", f"vp a 0 pwl({pulses(vin, [turn_pulse(vin)])})",
              f"vc clear 0 pwl(0 0 1n 0 1.04n {vin:g})",
              "xdrv perr a 0 vin 0 sg13g2_or2_1"] + closed("r", "perr", "clear", "ib")
    after = f"{FIRST_NS - 0.5:g}n"
    measures = turn_widths("w", "rp2", half, after, TURNS) + [delay("period", "rp2", "rp2", half, "rise", after)]
    measures[-1] = (f"meas tran period_a when v(rp2)={half:g} rise=1 td={after}\n"
                    f"meas tran period_b when v(rp2)={half:g} rise=2 td={after}\nlet period = period_b - period_a")
    fields = tuple(f"w{k}" for k in range(1, TURNS + 1)) + ("period",)
    return deck(f"tdc turns {point['name']} {vin:g} V", lines, FIRST_NS + 12.0, measures, fields)


def shrink(row):
    return (row["w1"] - row[f"w{TURNS}"]) / (TURNS - 1)


def train_widths(t_res_s):
    return [t_res_s * (1.0 + 3.0 * k / (TRAIN_PULSES - 1)) for k in range(TRAIN_PULSES)]


def char_deck(library, point, sizes, widths, wide_s):
    """the sized ring opened at its entry (a train of narrow pulses for the death width, then a wide one), the
    PPD at dt = 0, the entry's trim taps, and a chain of delay gates"""
    vin, half = point["vin"], point["vin"] / 2
    trains = list(widths) + [wide_s]
    lines = [header(library, point, "timing cells")] + tdcskew.estimated_lines(sizes)
    lines += [supply(vin), "ib vin ib 1u", f"vp a 0 pwl({pulses(vin, trains)})",
              "xdrv perr a 0 vin 0 sg13g2_or2_1"] + unrolled("r", "perr", "ib")

    # PPD with both edges at once, 6 ns in, its clear released before them
    lines += [f"ve e 0 pulse(0 {vin:g} 6n {EDGE_NS}n {EDGE_NS}n 10n 200n)",
              f"vc clear 0 pwl(0 {vin:g} 2n {vin:g} 2.04n 0)",
              "xone one vin 0 sg13g2_tiehi",
              "xqa qa e one rab vin 0 sg13g2_dfrbpq_1", "xqb qb e one rab vin 0 sg13g2_dfrbpq_1",
              "xboth both qa qb vin 0 sg13g2_and2_1", "xrab rab both clear vin 0 sg13g2_nor2_1",
              "xerr err qa qb vin 0 sg13g2_or2_1"]

    # trim taps of the entry, on a wide pulse of the second source
    lines += [f"vw w 0 pwl({pulses(vin, [wide_s])})", "xwd werr w 0 vin 0 sg13g2_or2_1",
              "xt0 t1 werr vin 0 sg13g2_buf_1"]
    lines += [f"xt{k} t{k + 1} t{k} vin 0 sg13g2_buf_1" for k in range(1, TRIM_TAPS)]
    lines += [f"xa{k} a{k} werr t{k} vin 0 sg13g2_and2_1" for k in range(1, TRIM_TAPS + 1)]
    lines += [f"xal{k} al{k} a{k} 0 vin vin 0 sg13g2_o21ai_1" for k in range(1, TRIM_TAPS + 1)]

    # the clear as in krail_tdc, loaded by the inputs that clrb drives
    lines += ["xckd ckd e vin 0 sg13g2_buf_1", "xclr clrb ckd vin 0 sg13g2_inv_1"]
    lines += [f"xcl{k} cl{k} clrb vin 0 sg13g2_inv_1" for k in range(CLEAR_LOADS)]

    # delay gates, driven by the PPD's edge
    lines += ["xg0 g1 e vin 0 sg13g2_dlygate4sd3_1"]
    lines += [f"xg{k} g{k + 1} g{k} vin 0 sg13g2_dlygate4sd3_1" for k in range(1, GATE_CELLS)]
    lines += [f"xgl gl g{GATE_CELLS} vin 0 sg13g2_dlygate4sd3_1"]

    wide_at = f"{FIRST_NS + len(widths) * TRAIN_SPACING_NS - 0.5:.4f}n"
    after = f"{FIRST_NS - 0.5:g}n"
    measures = [f"meas tran pass{k} max v(rp7) from={FIRST_NS + k * TRAIN_SPACING_NS:.4f}n "
                f"to={FIRST_NS + (k + 1) * TRAIN_SPACING_NS:.4f}n" for k in range(len(widths))]
    measures += [width("w_in", "perr", half, wide_at), width("w_out", "rp7", half, wide_at),
                 delay("skew_rise", "rp1", "rp2", half, "rise", wide_at),
                 delay("skew_fall", "rp1", "rp2", half, "fall", wide_at),
                 delay("ring_rise", "perr", "rp7", half, "rise", wide_at),
                 delay("ring_fall", "perr", "rp7", half, "fall", wide_at),
                 width("tau", "err", half, "5n"), delay("flop", "e", "qa", half, "rise", "5n"),
                 width("w_trim", "werr", half, after), delay("buffer", "werr", "t1", half, "rise", after),
                 f"meas tran clear trig v(e) val={half:g} rise=1 td=5n targ v(clrb) val={half:g} fall=1 td=5n"]
    measures += [width(f"trim{k}", f"a{k}", half, after) for k in range(1, TRIM_TAPS + 1)]
    measures += [delay("gate_rise", "e", f"g{GATE_CELLS}", half, "rise", "5n"),
                 delay("gate_fall", "e", f"g{GATE_CELLS}", half, "fall", "5n")]
    fields = (tuple(f"pass{k}" for k in range(len(widths))) + ("w_in", "w_out", "skew_rise", "skew_fall", "ring_rise",
              "ring_fall", "tau", "flop", "w_trim", "buffer", "clear") + tuple(f"trim{k}" for k in range(1, TRIM_TAPS + 1))
              + ("gate_rise", "gate_fall"))
    stop = FIRST_NS + len(trains) * TRAIN_SPACING_NS + wide_s * 1e9 + 4.0
    return deck(f"tdc cells {point['name']} {vin:g} V", lines, stop, measures, fields)
