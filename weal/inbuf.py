"""Sizing of the input buffer, which turns din into D_CMOS (d) and its complement (db) on VDDL."""

import math

from weal.errors import WealError

# stage names of the two chains: din -> t0 (pass gate) -> i1 -> i2 -> i3 -> i4 = d, and
# din -> j0 -> j1 -> j2 -> j3 -> j4 = db
D_CHAIN = ("t0", "i1", "i2", "i3", "i4")
DB_CHAIN = ("j0", "j1", "j2", "j3", "j4")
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
    """Stage widths of both chains and the predicted edge and skew at every corner.

    d's chain is a pass gate t0 and four inverters i1 to i4; db's chain is an inverter j0 and four
    inverters j1 to j4. j4 is i4 scaled by C_db / C_d, and the stages before it are grown so that
    their fixed wiring does not hold db back.
    """
    inbuf = targets["inbuf"]
    geometry = kit["geometry"]
    thin_l = geometry["thin_l"]
    ui = 1e-9 / kit["bit_rate_gbps"]
    typical = next(corner for corner in corners if corner.process == "tt")
    self_share, slew_share = inbuf["self_share"], inbuf["slew_share"]

    c_d, c_db, terms, cgg = loads(kit, tables, typical.name, point, inbuf)
    record.add("inbuf_c_d", c_d, "fF", "C_d = slices (W_nand,p C_gg,p + W_nand,n C_gg,n) + slices C_steer + 14 HFD units' "
               "NAND and NOR data gates + wiring", **terms)
    record.add("inbuf_c_db", c_db, "fF", "C_db = slices C_steer + the delay line's first stage + wiring")
    scale = c_db / c_d

    # last stage of d: the 10 to 90 % edge on C_d within edge_ui of a UI at the weakest corner
    ratio = inbuf["switch_ratio"]
    r_n = {corner.name: ratio * tables.get(corner.name, "thin_n", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}")
           for corner in corners}
    r_p = {corner.name: ratio * tables.get(corner.name, "thin_p", thin_l, "ron_ohm_um", f"vgs={corner.vdd:g}")
           for corner in corners}
    worst_n, worst_p = max(r_n.values()), max(r_p.values())
    t_edge = inbuf["edge_ui"] * ui

    k_n = EDGE_FACTOR * worst_n * 1e-15 / t_edge
    k_p = EDGE_FACTOR * worst_p * 1e-15 / t_edge
    # the stage's own drain load is self_share of its input, so W_n and W_p are solved together
    share = 1 - self_share * (k_n * cgg[0] + k_p * cgg[1])
    if share <= 0:
        raise WealError("the input buffer's own drain load alone exceeds the edge budget")
    total = c_d / share
    i4 = {"wn": _round_up(k_n * total), "wp": _round_up(k_p * total)}
    record.add("inbuf_i4", i4["wp"], "um", "W = ln 9 R_sw (C_d + C_self) / t_edge, R_sw = switch_ratio R_on, "
               "C_self = self_share C_in: d's 10 to 90 % edge within edge_ui of a UI at the weakest corner (W_n alike)",
               W_n=i4["wn"], R_sw_p=round(worst_p, 1), R_sw_n=round(worst_n, 1), switch_ratio=ratio,
               t_edge_ps=round(t_edge * 1e12, 1), C_d_fF=round(c_d, 1))

    # first stage: large enough that its db copy is still a drawable device
    # Every stage takes i4's ratio of PMOS to NMOS width, which equals R_p / R_n, so each rises as
    # fast as it falls and the two chains, whose senses alternate in opposite order, stay together.
    stage = geometry["delay_stage"]
    least = geometry["finger_w_min"] / 2
    beta = i4["wp"] / i4["wn"]
    grow = max(1.0, least / (scale * stage["wn"]))
    i1 = {"wn": _round_up(stage["wn"] * grow), "wp": _round_up(stage["wn"] * grow * beta)}
    taper = (stage_input(i4, cgg) / stage_input(i1, cgg)) ** (1 / 3)
    i2 = {"wn": _round_up(i1["wn"] * taper), "wp": _round_up(i1["wp"] * taper)}
    i3 = {"wn": _round_up(i1["wn"] * taper ** 2), "wp": _round_up(i1["wp"] * taper ** 2)}
    record.add("inbuf_taper", taper, "", "f = (C_in,i4 / C_in,i1)^(1/3), equal taper from i1 to i4; i1 is the delay "
               "line's stage grown until its db copy is at least half the narrowest finger",
               i1_wn=i1["wn"], i1_wp=i1["wp"], C_in_i4_fF=round(stage_input(i4, cgg), 1))

    def wire(stage):
        return inbuf["node_wire_ff"] + inbuf["node_wire_ff_um"] * (stage["wn"] + stage["wp"])

    def node(stage):
        return stage_input(stage, cgg) + wire(stage)

    def scaled(sizes, factor):
        return {key: _round_up(max(least, value * factor), 0.01) for key, value in sizes.items()}

    # db's last stage sees C_db as i4 sees C_d. Scaled alike, j0 to j3 would drive mostly their own
    # wiring, so j1 is grown by g, j2 and j3 taper evenly up to j4, and j0 is k s W_t0, with g and k
    # searched for the least skew over the corners
    j4 = scaled(i4, scale)
    record.add("inbuf_scale", scale, "", "s = C_db / C_d, db's last stage j4 is i4 times s")

    def db_chain(grow, first):
        j1 = scaled(i1, scale * grow)
        step = (stage_input(j4, cgg) / stage_input(j1, cgg)) ** (1 / 3)
        j2, j3 = scaled(j1, step), scaled(j1, step ** 2)
        return dict(j0=scaled(t0, scale * first), j1=j1, j2=j2, j3=j3, j4=j4)

    t0 = dict(i1)
    d_chain = dict(t0=t0, i1=i1, i2=i2, i3=i3, i4=i4)

    def first_delay(chain, name, rising, d_side):
        # d_side: the pass gate t0 into i1; else the inverter j0 into j1
        if d_side:
            resistance = 1 / (t0["wn"] / r_n[name] + t0["wp"] / r_p[name])
            load = node(i1) + self_share * stage_input(t0, cgg) / 2
            return HALF * resistance * load * 1e-15, EDGE_FACTOR * resistance * load * 1e-15
        # j0 pulls down when din rises
        return chain_times([chain["j0"]], [node(chain["j1"])], cgg, r_n[name], r_p[name], not rising, self_share,
                           slew_share)

    def times(chain, name, rising, d_side):
        delay, edge = first_delay(chain, name, rising, d_side)
        names, last_load = (("i1", "i2", "i3", "i4"), c_d) if d_side else (("j1", "j2", "j3", "j4"), c_db)
        stages = [chain[key] for key in names]
        stage_loads = [node(stage) for stage in stages[1:]] + [last_load]
        rest, last = chain_times(stages, stage_loads, cgg, r_n[name], r_p[name], rising if d_side else not rising,
                                 self_share, slew_share, edge)
        return delay + rest, last

    # d's chain is fixed, so its delays are worked out once for the search
    d_delays = {(corner.name, rising): times(d_chain, corner.name, rising, True)[0]
                for corner in corners for rising in (True, False)}

    def worst_skew(chain):
        return max(abs(times(chain, name, rising, False)[0] - delay) for (name, rising), delay in d_delays.items())

    choices = []
    for grow in [1 + 0.5 * step for step in range(25)]:
        for first in [1 + 0.25 * step for step in range(45)]:
            chain = {**d_chain, **db_chain(grow, first)}
            area = sum(chain[key]["wn"] + chain[key]["wp"] for key in DB_CHAIN)
            choices.append((round(worst_skew(chain) / ui, 4), area, grow, first))
    _, _, grow, first = min(choices)
    chain = {**d_chain, **db_chain(grow, first)}
    j0 = chain["j0"]
    record.add("inbuf_grow", grow, "", "g, j1 = g s W_i1: with k, the least worst skew of d and db over the corners, "
               "each inner node loaded by its next stage and node_wire_ff + node_wire_ff_um W of wiring",
               W_j1_n=chain["j1"]["wn"], W_j1_p=chain["j1"]["wp"])
    record.add("inbuf_j0", j0["wp"], "um", "W_j0 = k s W_t0, the inverter that opens db's chain against d's pass gate",
               W_n=j0["wn"], k=first, t0_wn=t0["wn"], t0_wp=t0["wp"])

    prediction = {}
    for corner in corners:
        name = corner.name
        edges, skews, delays = [], [], []
        for rising in (True, False):
            delay_d, edge_d = times(chain, name, rising, True)
            delay_db, _ = times(chain, name, rising, False)
            edges.append(edge_d / ui)
            skews.append(abs(delay_db - delay_d) / ui)
            delays.append(delay_d / ui)
        prediction[name] = dict(edge_ui=max(edges), skew_ui=max(skews), delay_ui=max(delays))
    for limit in ("edge_ui", "skew_ui"):
        worst = max(entry[limit] for entry in prediction.values())
        if worst > inbuf[limit] * 1.001:
            raise WealError(f"the input buffer's predicted {limit} is {worst:.3f} UI, over {inbuf[limit]} UI")

    return dict(stages=chain, c_d=c_d, c_db=c_db, prediction=prediction)
