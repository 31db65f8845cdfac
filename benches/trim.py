"""trim bench: tank gain per code on transistors with the tank shifted, then the datasheet's
tone search and trim through the model and rivtoll_trim."""

import sys

import chainlib
import measure
from chainlib import MeasureError


def main():
    corner = chainlib.Corner(applies=("tank_shift", "lo_db"))

    tank_db, best, gains, trip_mv, params = chainlib.linear_model(corner)
    search = chainlib.tone_search(corner, params)

    print("gains_db: " + " ".join(f"{g:.2f}" for g in gains))
    print(f"best_code = {best}")
    print(f"code = {search['code']}")
    print(f"window: {search['first']} to {search['last']}")
    print(f"tone_dbm = {search['tone_dbm']:.2f}")
    print(f"trip_mv = {trip_mv:.2f}")
    print(f"edge_margin_codes = {measure.edge_margin(tank_db)}")
    print(f"trim_loss_db = {measure.trim_loss(gains, search['code']):.3f}")
    print(f"tone_margin_db = {search['tone_margin_db']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
