"""CACE script of the mismatch parameter: mean and three sigma of one corner's samples."""
import math
import statistics

# minimum rows take mean - 3 sigma, maximum rows mean + 3 sigma
LOWER = ("read_snm", "hold_snm", "write_margin")
UPPER = ("leakage", "retention")


def postprocess(results, conditions):
    """{NAME_3sigma: [value]} from the collated samples of one condition set. The samples
    must be one a seed, finite, and two or more."""
    seeds = conditions.get("seed")
    if not isinstance(seeds, list) or len(seeds) < 2:
        raise ValueError(f"the samples are not collated over two or more seeds: {seeds!r}")
    out = {}
    for name in LOWER + UPPER:
        values = results.get(name)
        if values is None:
            raise ValueError(f"no result {name}")
        if len(values) != len(seeds):
            raise ValueError(f"{name}: {len(values)} samples for {len(seeds)} seeds")
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{name}: a sample that is not finite")
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        out[f"{name}_3sigma"] = [mean - 3 * sigma if name in LOWER else mean + 3 * sigma]
    return out
