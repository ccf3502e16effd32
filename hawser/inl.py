"""INL over 5 to 95% of full scale from eleven reads."""

from . import results, transfer

READS = 11


def measure(folder):
    levels, outputs = transfer.reads(folder, "inl", READS)
    return {"inl_pct_fs": transfer.inl_percent(levels, outputs)}


if __name__ == "__main__":
    results.main(measure)
