#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np

from mbasp import MeasureError
from mbasp.metrics import max_abs
from mbasp.model import sweep
from model_params import block_params


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    clock = time.process_time()

    # the sample's header carries its mismatch, so every cell delay of the decks is this sample's;
    # quick leaves out the decks that move no code against another
    params = block_params(folder, quick=True)
    result = sweep(folder / "model", params)
    cpu = os.times()
    cpu_s = cpu.children_user + cpu.children_system + time.process_time() - clock

    print(f"inl_max_abs_lsb = {max_abs(result.inl_lsb):.4f}")
    print(f"inl_worst_code = {int(np.argmax(np.abs(result.inl_lsb)))}")
    print(f"dnl_max_abs_lsb = {max_abs(result.dnl_lsb):.4f}")
    print(f"period_ns = {result.period_ns:.4f}")
    print(f"vctrl_v = {result.vctrl_v:.5f}")
    print(f"cpu_s = {cpu_s:.1f}")
    print("endpoint INL of codes 0 to 255, LSB: " + " ".join(f"{value:.3f}" for value in result.inl_lsb))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"inl: {error}", file=sys.stderr)
        sys.exit(1)
