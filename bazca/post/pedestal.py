"""Output pedestal after CDS at zero charge."""

from bazca.post.common import emit, read_outputs, schedule, waveforms


def main():
    plot = waveforms("pedestal.raw")
    rows = schedule("pedestal")
    _, _, output = read_outputs(plot, rows)
    last = [index for index, row in enumerate(rows) if row["kind"] == "event"][-1]
    emit("pedestal_mv", output[last] * 1e3)

if __name__ == "__main__":
    main()
