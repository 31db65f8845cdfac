"""drop bench (recorded outside CI): the model's gain drop at -31.5 dBm against the whole chain
on transistors at -31.5 and -60 dBm, at the best code."""

import sys

import chainlib
import measure
from chainlib import MeasureError

SMALL_DBM = chainlib.SMALL_DBM
LARGE_DBM = chainlib.LARGE_DBM


def main():
    corner = chainlib.Corner(applies=("tank_shift", "lo_db"))
    model = chainlib.chain_model(corner)
    code = model["best"]

    gains = {}
    for dbm in (SMALL_DBM, LARGE_DBM):
        t, vif, _, avail = chainlib.chain_transient(corner, code, dbm, f"drop_{abs(dbm):g}", 300, 60)
        peak, _ = measure.tone(t, vif, chainlib.F_IF, 100e-9, 2)
        gains[dbm] = measure.db20(peak / avail)
    model_gains = {dbm: chainlib.tone_search(corner, model["params"], probe=(dbm, code)) for dbm in gains}

    transistor_drop = gains[SMALL_DBM] - gains[LARGE_DBM]
    model_drop = model_gains[SMALL_DBM] - model_gains[LARGE_DBM]
    print(f"code = {code}")
    print(f"transistor_gain_small_db = {gains[SMALL_DBM]:.3f}")
    print(f"transistor_gain_large_db = {gains[LARGE_DBM]:.3f}")
    print(f"model_gain_small_db = {model_gains[SMALL_DBM]:.3f}")
    print(f"model_gain_large_db = {model_gains[LARGE_DBM]:.3f}")
    print(f"transistor_drop_db = {transistor_drop:.3f}")
    print(f"model_drop_db = {model_drop:.3f}")
    print(f"drop_error_db = {abs(model_drop - transistor_drop):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"drop: {error}", file=sys.stderr)
        sys.exit(1)
