"""Input-referred offset with the choppers held, from one operating point."""

from measure.waves import figure, read, run, run_dir

GAIN = 20.0


def main():
    output = read(run_dir() / "held.txt", ["out_diff"], min_rows=1)["out_diff"][0]
    figure("offset_mv", output / GAIN * 1e3)


if __name__ == "__main__":
    run(main)
