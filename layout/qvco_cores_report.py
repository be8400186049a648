#!/usr/bin/env python3
# qvco_cores wiring report
import collections
import sys

TANKS = ("IP_T", "IN_T", "QP_T", "QN_T")
TWINS = {"IP_T": "QP_T", "IN_T": "QN_T", "CSI": "CSQ", "SEED_I": "SEED_Q", "NB_TAIL_I": "NB_TAIL_Q",
         "SIDLE_I": "SIDLE_Q"}
TWINS.update({q: i for i, q in TWINS.items()})


def twin(net):
    if net in TWINS:
        return TWINS[net]
    if net.startswith(("XI_", "XQ_")):
        return ("XQ_" if net[1] == "I" else "XI_") + net[3:]
    return net


def largest_twin_difference(pair):
    """The pair of nets whose coupling differs most from its twin pair's, core I against core Q.

    Magic names the body of each rppd after its place (NET_...), so those nets have no twin by name
    and are left out.
    """
    worst, worst_pair = 0.0, ("", "")
    for nets, value in pair.items():
        a, b = sorted(nets) if len(nets) == 2 else (next(iter(nets)),) * 2
        if a.startswith("NET_") or b.startswith("NET_") or (twin(a), twin(b)) in ((a, b), (b, a)):
            continue
        difference = abs(value - pair.get(frozenset((twin(a), twin(b))), 0.0))
        if difference > worst:
            worst, worst_pair = difference, (a, b)
    return worst, worst_pair


def read(path):
    """Wiring of each net (its C elements to every other net) and of each pair of nets, in fF."""
    total, pair = collections.defaultdict(float), collections.defaultdict(float)
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            a, b, value = words[1].upper(), words[2].upper(), float(words[3]) * 1e15
            total[a] += value
            total[b] += value
            pair[frozenset((a, b))] += value
    return total, pair


def main(path):
    total, pair = read(path)
    c = lambda a, b: pair.get(frozenset((a, b)), 0.0)
    rows = []

    # wiring of each critical net against its budget
    for net in ("CSI", "CSQ", "XI_INJ", "XQ_INJ", "XI_TG", "XQ_TG"):
        rows.append((f"wiring {net}", total[net], 40.0))
    for core in "IQ":
        for side in "PN":
            for k in (1, 2, 3):
                net = f"X{core}_V{side}{k}"
                rows.append((f"wiring {net}", total[net], 40.0))
    for net in TANKS:
        rows.append((f"wiring {net}", total[net], 120.0))

    # twins: I against Q, P against N
    for a, b in (("IP_T", "QP_T"), ("IN_T", "QN_T")):
        rows.append((f"|{a} - {b}|", abs(total[a] - total[b]), 0.2))
    for a, b in (("CSI", "CSQ"), ("XI_INJ", "XQ_INJ"), ("XI_TG", "XQ_TG")):
        rows.append((f"|{a} - {b}|", abs(total[a] - total[b]), 1.0))
    for core in "IQ":
        rows.append((f"|{core}P_T - {core}N_T|", abs(total[f"{core}P_T"] - total[f"{core}N_T"]), 1.0))
        for k in (1, 2, 3):
            a, b = f"X{core}_VP{k}", f"X{core}_VN{k}"
            rows.append((f"|{a} - {b}|", abs(total[a] - total[b]), 1.0))

    # each core's CS against its P and N tank nodes, and the largest twin difference
    for cs, p, n in (("CSI", "IP_T", "IN_T"), ("CSQ", "QP_T", "QN_T")):
        rows.append((f"|C({cs},{p}) - C({cs},{n})|", abs(c(cs, p) - c(cs, n)), 0.1))
    worst, (a, b) = largest_twin_difference(pair)
    rows.append((f"twin |C({a},{b}) - C({twin(a)},{twin(b)})|", worst, 0.1))

    # net coupling from one core's tank to the other's
    cross = c("IP_T", "QP_T") + c("IN_T", "QN_T") - c("IP_T", "QN_T") - c("IN_T", "QP_T")
    rows.append(("|C(IP,QP) + C(IN,QN) - C(IP,QN) - C(IN,QP)|", abs(cross), 0.1))

    missed = 0
    print(f"qvco_cores wiring from {path} (fF)")
    for name, value, budget in rows:
        verdict = "ok" if value <= budget else "MISSED"
        missed += verdict != "ok"
        print(f"{name:48s} {value:8.2f}   budget {budget:6.1f}   {verdict}")
    print(f"{missed} of {len(rows)} figures over budget")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/qvco_cores.spice")
