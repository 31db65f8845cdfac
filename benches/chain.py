"""chain bench: trim search through the model and the logic, then the whole chain on
transistors at the code it picks."""

import sys

import chainlib
import fingers
import measure
from chainlib import MeasureError


def main():
    corner = chainlib.Corner(applies=("tank_shift", "lo_db"))

    # the chain's transients draw no mismatch, so the core's parallel fingers run as one device each
    model = chainlib.chain_model(corner, merge=fingers.merged_corner)
    whole = model["chain_corner"]
    best, gains, trip_mv, params = model["best"], model["gains"], model["trip_mv"], model["params"]
    search = chainlib.tone_search(corner, params)
    code = search["code"]

    # trip level at the picked code, as a tone at RFIN
    trip_dbm = 10 * measure.math.log10((trip_mv * 1e-3 / 10 ** (gains[code] / 20)) ** 2 / 100.0) + 30.0

    above = trip_dbm + 3.0
    t, vif, cmp, avail = chainlib.chain_transient(whole, code, above, "chain_above", 300, 60)
    if_peak, _ = measure.tone(t, vif, chainlib.F_IF, 100e-9, 2)
    conv_gain = measure.db20(if_peak / avail)
    errors = measure.wrong_decisions(chainlib.decisions_after(t, cmp, corner.vdd, 60), 1)

    t, _, cmp, _ = chainlib.chain_transient(whole, code, trip_dbm - 6.0, "chain_below", 270, 60)
    errors += measure.wrong_decisions(chainlib.decisions_after(t, cmp, corner.vdd, 60), 0)

    model_db = chainlib.tone_search(corner, params, probe=(above, code))

    print(f"code = {code}")
    print(f"best_code = {best}")
    print(f"tone_dbm = {search['tone_dbm']:.2f}")
    print(f"trip_mv = {trip_mv:.2f}")
    print(f"mixer_gain_db = {model['mixer_db']:.3f}")
    print(f"rf_drop_db = {model['rf_drop']:.3f}")
    print(f"mixer_drop_db = {model['mixer_drop']:.3f}")
    print(f"mixer_range_drop_db = {model['range_drop']:.3f}")
    print(f"if_noise_mhz = {model['noise_mhz']:.2f}")
    print(f"conv_gain_db = {conv_gain:.3f}")
    print(f"detect_errors = {errors}")
    print(f"compression_db = {search['compression_db']:.3f}")
    print(f"model_imbalance_db = {model['balance'][0]:.3f}")
    print(f"model_phase_error_deg = {model['balance'][1]:.2f}")
    print(f"model_noise_nv = {model['noise_nv']:.4f}")
    print(f"model_noise_mv = {search['noise_mv']:.4f}")
    print(f"model_error_db = {abs(model_db - conv_gain):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"chain: {error}", file=sys.stderr)
        sys.exit(1)
