#!/usr/bin/env python3
# ============================================================================
# run.py : block benches at the crossing corners
# ============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

# Corner and supply of each crossing; the low range goes with the low supplies
CASES = (
    ("ss_cold_high",     "vdd=1.98", "low_range=0"),
    ("ss_hot_low",       "vdd=1.40", "low_range=1"),
    ("ff_hot_low",       "vdd=1.40", "low_range=1"),
    ("ff_hot_low",       "vdd=1.60", "low_range=1"),
    ("ff_cold_low",      "vdd=1.40", "low_range=1"),
    ("sf_cold",          "vdd=1.62", "low_range=0"),
    ("fs_hot",           "vdd=1.40", "low_range=1"),
    ("ss_passives_high", "vdd=1.40", "low_range=1"),
    ("ff_passives_low",  "vdd=1.60", "low_range=1"),
)


def main(argv):
    if len(argv) < 1:
        print("usage: run.py crossings/NAME.toml [BENCH ...]", file=sys.stderr)
        return 2
    config = Path(argv[0])
    benches = [bench["name"] for bench in tomllib.loads(config.read_text()).get("bench", [])]
    if not benches:
        print(f"run.py: {config} has no [[bench]]", file=sys.stderr)
        return 1
    unknown = [name for name in argv[1:] if name not in benches]
    if unknown:
        print(f"run.py: {config} has no bench {' '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = argv[1:] or benches

    status = 0
    suffix = "" if not argv[1:] else "_" + "_".join(chosen)
    summary = Path("build/crossings") / f"{config.stem}{suffix}.txt"
    summary.parent.mkdir(parents=True, exist_ok=True)
    with summary.open("w") as out:
        for bench in chosen:
            for corner, *settings in CASES:
                folder = f"build/crossings/{config.stem}/{bench}_{corner}_{'_'.join(settings)}"
                command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", folder]
                for setting in settings:
                    command += ["--at", setting]
                result = subprocess.run(command, capture_output=True, text=True)
                figures = [line for line in result.stdout.splitlines() if line.startswith(bench + " ")]
                line = f"{' '.join(command)}\n  exit {result.returncode}: {' | '.join(figures) or result.stderr.strip()[-300:]}"
                print(line, flush=True)
                out.write(line + "\n")
                status |= result.returncode != 0
    return 1 if status else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
