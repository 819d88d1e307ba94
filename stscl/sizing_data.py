"""The one sizing data file (sizing/sizing.json, written by `make sizing`), read by PCells and benches."""
import json
import os
from functools import lru_cache

PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "sizing", "sizing.json")


@lru_cache(maxsize=1)
def data():
    if not os.path.exists(PATH):
        raise FileNotFoundError(f"{PATH} is missing: run `make sizing`")
    with open(PATH) as f:
        return json.load(f)


def device(role):
    """(w, l) in metres of a device role: diffpair, load, sfb_load, tail, sfb_follower, sfb_tail."""
    d = data()["devices"][role]
    return d["w"], d["l"]
