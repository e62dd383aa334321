"""Sizing of the input buffer, which turns din into D_CMOS (d) and its complement (db) on VDDL."""

import math

from weal.errors import WealError

# stage names of the two chains: din -> i1 -> i2 -> i3 -> i4 = d, and i1 -> j2 -> j3 = db; k1 and k2
# are the cross-coupled pair between d and db
D_CHAIN = ("i1", "i2", "i3", "i4")
DB_CHAIN = ("j2", "j3")
# ln 9 for the 10 to 90 % time of a single pole, ln 2 for its half-way point
EDGE_FACTOR = math.log(9)
HALF = math.log(2)


def _round_up(value, step=0.05):
    return round(math.ceil(value / step - 1e-9) * step, 2)


def loads(kit, tables, corner_name, point, inbuf):
    """Gate and wiring capacitance on d and on db, fF, with the terms that make them up."""
    thin_l = kit["geometry"]["thin_l"]
    cgg_n = tables.get(corner_name, "thin_n", thin_l, "cgg_ff_um", "on")
    cgg_p = tables.get(corner_name, "thin_p", thin_l, "cgg_ff_um", "on")
    # the table has no thick NMOS gate; the thick PMOS's gate capacitance per area stands in (same oxide)
    cgg_thick = tables.get(corner_name, "thick_p", kit["geometry"]["mirror_l"][0], "cgg_ff_um2", "vsg=1.2")
    slices = point["lfd"]["slices"]
    units = point["hfd"]["units"]
    steer_w = point["steer_unit"] * point["tail_ratio"]
    on_d = sum(2 ** bit for group in ("p1", "p2") for bit in range(3))

    kick = slices * (point["nand_p"] * cgg_p + point["nand_n"] * cgg_n)
    steering = slices * steer_w * kit["geometry"]["steer_l"] * cgg_thick
    hfd_units = on_d * ((units["nand_n"] + units["nor_n"]) * cgg_n + (units["nand_p"] + units["nor_p"]) * cgg_p)
    stage = kit["geometry"]["delay_stage"]
    delay_line = stage["wn"] * cgg_n + stage["wp"] * cgg_p
    c_d = kick + steering + hfd_units + inbuf["d_wire_ff"]
    c_db = steering + delay_line + inbuf["db_wire_ff"]
    terms = dict(kick_nand_fF=round(kick, 1), steering_fF=round(steering, 1), hfd_units_fF=round(hfd_units, 1),
                 d_wire_fF=inbuf["d_wire_ff"], delay_line_fF=round(delay_line, 1), db_wire_fF=inbuf["db_wire_ff"])
    return c_d, c_db, terms, (cgg_n, cgg_p)


def stage_input(stage, cgg):
    return stage["wn"] * cgg[0] + stage["wp"] * cgg[1]


def stage_delay(resistance, width, load_ff, self_ff, factor=HALF):
    """Delay of one inverter stage through a single pole: factor R_on / W (C_load + C_self)."""
    return factor * resistance / width * (load_ff + self_ff) * 1e-15


def chain_times(stages, loads_ff, cgg, r_n, r_p, rising_out, self_share, slew_share, edge_in=0.0):
    """Half-way delay of a chain and the 10 to 90 % edge of its last stage, for one output sense.

    stages are dicts with wn and wp; loads_ff the load of each; rising_out says whether the last
    stage's output rises, so the stages alternate pull-up and pull-down from the end. Each stage
    also waits slew_share of the 10 to 90 % edge at its input, edge_in for the first.
    """
    total = 0.0
    edge = edge_in
    count = len(stages)
    for index, (stage, load) in enumerate(zip(stages, loads_ff)):
        rising = rising_out if (count - 1 - index) % 2 == 0 else not rising_out
        resistance, width = (r_p, stage["wp"]) if rising else (r_n, stage["wn"])
        self_ff = self_share * stage_input(stage, cgg)
        total += stage_delay(resistance, width, load, self_ff) + slew_share * edge
        edge = stage_delay(resistance, width, load, self_ff, EDGE_FACTOR)
    return total, edge


def size(kit, tables, targets, corners, point, record):
    """Stage widths of both chains and the predicted edge and skew at every corner."""
    inbuf = targets["inbuf"]
    thin_l = kit["geometry"]["thin_l"]
    ui = 1e-9 / kit["bit_rate_gbps"]
    typical = next(corner for corner in corners if corner.process == "tt")
    self_share, slew_share = inbuf["self_share"], inbuf["slew_share"]

    c_d, c_db, terms, cgg = loads(kit, tables, typical.name, point, inbuf)
    record.add("inbuf_c_d", c_d, "fF", "C_d = slices (W_nand,p C_gg,p + W_nand,n C_gg,n) + slices C_steer + 14 HFD units' "
               "NAND and NOR data gates + wiring", **terms)
    record.add("inbuf_c_db", c_db, "fF", "C_db = slices C_steer + the delay line's first stage + wiring")

    # last stage of d: the 10 to 90 % edge on C_d within edge_ui of a UI at the weakest corner
    ratio = inbuf["switch_ratio"]
    r_n = {corner.name: ratio * tables.get(corner.name, "thin_n", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}")
           for corner in corners}
    r_p = {corner.name: ratio * tables.get(corner.name, "thin_p", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}")
           for corner in corners}
    worst_n, worst_p = max(r_n.values()), max(r_p.values())
    t_edge = inbuf["edge_ui"] * ui
    # the first stage is the delay line's, so din loads the source upstream as one logic gate does
    stage = kit["geometry"]["delay_stage"]
    first = {"wn": stage["wn"], "wp": stage["wp"]}

    def last_stage(load_ff):
        # the stage's own drain load is self_share of its input, so W_n and W_p are solved together
        k_n = EDGE_FACTOR * worst_n * 1e-15 / t_edge
        k_p = EDGE_FACTOR * worst_p * 1e-15 / t_edge
        share = 1 - self_share * (k_n * cgg[0] + k_p * cgg[1])
        if share <= 0:
            raise WealError("the input buffer's own drain load alone exceeds the edge budget")
        total = load_ff / share
        return {"wn": _round_up(k_n * total), "wp": _round_up(k_p * total)}

    i4 = last_stage(c_d)
    record.add("inbuf_i4", i4["wp"], "um", "W = ln 9 R_sw (C_d + C_self) / t_edge, R_sw = switch_ratio R_on, "
               "C_self = self_share C_in: d's 10 to 90 % edge within edge_ui of a UI at the weakest corner (W_n alike)",
               W_n=i4["wn"], R_sw_p=round(worst_p, 1), R_sw_n=round(worst_n, 1), switch_ratio=ratio,
               t_edge_ps=round(t_edge * 1e12, 1), C_d_fF=round(c_d, 1))
    taper = (stage_input(i4, cgg) / stage_input(first, cgg)) ** (1 / 3)
    i2 = {"wn": _round_up(first["wn"] * taper), "wp": _round_up(first["wp"] * taper)}
    i3 = {"wn": _round_up(first["wn"] * taper ** 2), "wp": _round_up(first["wp"] * taper ** 2)}
    record.add("inbuf_taper", taper, "", "f = (C_in,i4 / C_in,i1)^(1/3), equal taper from i1 to i4",
               C_in_i1_fF=round(stage_input(first, cgg), 1), C_in_i4_fF=round(stage_input(i4, cgg), 1))

    # db: its last stage for the same edge on C_db, the stage before it slowed to match d's delay
    j3 = last_stage(c_db)

    def n1_edge(name, rising):
        # n1 falls when din rises; i1 drives i2 and j2 (j2 counted at i1's own size)
        load = stage_input(i2, cgg) + stage_input(first, cgg)
        return chain_times([first], [load], cgg, r_n[name], r_p[name], not rising, self_share, slew_share)[1]

    def d_times(name, rising):
        chain = [i2, i3, i4]
        chain_loads = [stage_input(i3, cgg), stage_input(i4, cgg), c_d]
        return chain_times(chain, chain_loads, cgg, r_n[name], r_p[name], rising, self_share, slew_share,
                           n1_edge(name, rising))

    def db_times(name, rising, j2):
        return chain_times([j2, j3], [stage_input(j3, cgg), c_db], cgg, r_n[name], r_p[name], not rising, self_share,
                           slew_share, n1_edge(name, rising))

    # j2's pull-up times db's falling edge (d rising) and its pull-down db's rising edge, so each
    # side is matched to d's delay on its own
    j2 = {}
    for rising, side, base in ((True, "wp", first["wp"]), (False, "wn", first["wn"])):
        targets_s = {corner.name: d_times(corner.name, rising)[0] for corner in corners}
        best = None
        for step in range(1, 800):
            width = _round_up(base * step * 0.025)
            trial = dict({"wn": first["wn"], "wp": first["wp"]}, **j2, **{side: width})
            skew = max(abs(db_times(name, rising, trial)[0] - target) for name, target in targets_s.items())
            if best is None or skew < best[0]:
                best = (skew, width)
        j2[side] = max(best[1], kit["geometry"]["finger_w_min"] / 2)
    best = (max(abs(db_times(corner.name, rising, j2)[0] - d_times(corner.name, rising)[0])
                for rising in (True, False) for corner in corners),)
    record.add("inbuf_j2", j2["wp"], "um", "W of db's first stage, chosen so that i1 -> j2 -> j3 takes as long as "
               "i1 -> i2 -> i3 -> i4: W_p for d's rising edge and W_n for its falling edge, each the least worst "
               "difference over the corners", W_n=j2["wn"],
               skew_ps=round(best[0] * 1e12, 2))
    record.add("inbuf_j3", j3["wp"], "um", "W = ln 9 R_sw (C_db + C_self) / t_edge, db's edge as d's",
               W_n=j3["wn"], C_db_fF=round(c_db, 1))

    prediction = {}
    for corner in corners:
        name = corner.name
        edges, skews = [], []
        for rising in (True, False):
            delay_d, edge_d = d_times(name, rising)
            delay_db, _ = db_times(name, rising, j2)
            edges.append(edge_d / ui)
            skews.append(abs(delay_db - delay_d) / ui)
        prediction[name] = dict(edge_ui=max(edges), skew_ui=max(skews))
    for limit in ("edge_ui",):
        worst = max(entry[limit] for entry in prediction.values())
        if worst > inbuf[limit] * 1.001:
            raise WealError(f"the input buffer's predicted {limit} is {worst:.3f} UI, over {inbuf[limit]} UI")

    # a cross-coupled pair between d and db holds each at its old level until the other moves, which
    # pulls the crossings together where the two chains' delays part over the corners
    pair = {"wn": _round_up(inbuf["pair_share"] * j3["wn"]), "wp": _round_up(inbuf["pair_share"] * j3["wp"])}
    record.add("inbuf_pair", pair["wp"], "um", "W = pair_share W_j3, the cross-coupled inverters between d and db",
               W_n=pair["wn"], pair_share=inbuf["pair_share"])
    stages = {"i1": first, "i2": i2, "i3": i3, "i4": i4, "j2": j2, "j3": j3, "k1": pair, "k2": dict(pair)}
    return dict(stages=stages, c_d=c_d, c_db=c_db, prediction=prediction)
