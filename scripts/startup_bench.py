#!/usr/bin/env python3
"""Start-up bench: the front end powered by a 1 us and a 1 ms supply ramp with en_a tied high."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import ngspice_run  # noqa: E402

ROOT = Path(os.environ.get("ROOT", Path(__file__).resolve().parents[1]))
STOP = "1.1m"
SETTLE_US = 20
MIN_IPTAT = 50e-9
TOLERANCE = 0.01

DECK = """* fosse-thermo start-up on a {name} supply ramp, en_a tied to the supply
.include {header}
.include {netlist}
.include {root}/benches/include/ramped.spice
Vramp vdd_ramp 0 pwl(0 0 {ramp_us}u {{vdd}})
xcopy vdd_ramp ramped
.control
set num_threads=1
save i(v.xcopy.viptat)
{options}tran 100n {stop} {limit}
meas tran i_settled find i(v.xcopy.viptat) at={read_us}u
meas tran i_end avg i(v.xcopy.viptat) from=1.09m to=1.1m
echo "i_settled = $&i_settled"
echo "i_end = $&i_end"
.endc
.end
"""


class Ramp:
    def __init__(self, name, ramp_us, options="", limit=""):
        self.name = name
        self.ramp_us = ramp_us
        self.options = options
        self.limit = limit

    def run(self, work):
        deck = work / f"ramp_{self.name}.sp"
        deck.write_text(DECK.format(name=self.name, header=os.environ["SIGNOFF_HEADER"],
                                    netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, ramp_us=self.ramp_us,
                                    options=self.options, stop=STOP, limit=self.limit,
                                    read_us=self.ramp_us + SETTLE_US))
        log = deck.with_suffix(".log")
        text = ngspice_run.run(deck, work)
        values = {}
        for name in ("i_settled", "i_end"):
            match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
            if match is None:
                raise RuntimeError(f"{self.name} ramp printed no {name}; see {log}")
            values[name] = float(match.group(1))
        self.settled = values["i_settled"]
        self.ok = int(self.settled > MIN_IPTAT and abs(self.settled / values["i_end"] - 1) < TOLERANCE)
        return self


# The 1 ms ramp runs with a 10 uV node tolerance and a 1 us step limit. Below about 0.1 V of supply every node
# sits within microvolts of ground, and at ff_hot Newton failed the default 1 uV again and again: the first
# 20 us took 48,209 iterations with 1 uV and 1854 with 10 uV. Its I_PTAT read the same to 0.01 nA at tt and
# ff_hot with either step. The 1 us ramp keeps both defaults, because its I_PTAT is still settling 20 us after
# the ramp and moved by 0.23 % with 10 uV at tt and by 0.34 % with the 1 us limit at ff_hot.
RAMPS = (Ramp("1us", 1), Ramp("1ms", 1000, options="option vntol=1e-5\n", limit="0 1u"))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        with ThreadPoolExecutor(max_workers=len(RAMPS)) as pool:
            fast, slow = pool.map(lambda ramp: ramp.run(work), RAMPS)
    except RuntimeError as error:
        sys.exit(f"startup bench: {error}")
    print(f"ok_1us = {fast.ok}")
    print(f"ok_1ms = {slow.ok}")
    print(f"iptat_1us_na = {fast.settled * 1e9:.2f}")
    print(f"iptat_1ms_na = {slow.settled * 1e9:.2f}")


if __name__ == "__main__":
    main()
