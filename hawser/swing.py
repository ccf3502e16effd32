"""Linear output swing from reads at 0, 50% and 100 to 130% of full scale."""

from . import results, transfer

READS = 9


def measure(folder):
    levels, outputs = transfer.reads(folder, "swing", READS)
    return {"swing_v": transfer.linear_swing(levels, outputs)}


if __name__ == "__main__":
    results.main(measure)
