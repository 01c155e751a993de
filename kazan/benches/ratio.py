from kazan.benches import divider


def figures(sim, corner, results):
    return divider.ratios(sim, corner)
