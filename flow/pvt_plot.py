"""Margin heat maps of the PVT grid (flow.pvt): build/pvt/margins_<I_SS>.png, one per tail current,
rows = cells, columns = corner / temperature / VDD, colour = margin over 4 n U_T (mV); failed points
crossed out."""
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402

from flow import pvt                # noqa: E402


def plot(pts, out_dir):
    lim = pvt.limit_table()
    cells = list(dict.fromkeys(p.cell for p in pts))
    at = {pvt.key(p): p for p in pts}
    written = []
    for i_ss, temps in pvt.grids():
        cols = pvt.columns(temps)
        if not any(abs(p.i_ss - i_ss) < 1e-15 for p in pts):
            continue
        m = np.full((len(cells), len(cols)), np.nan)
        fails = []
        for r, n in enumerate(cells):
            for k, (c, t, v) in enumerate(cols):
                p = at.get((n, i_ss, c, t, v))
                if p is None:
                    continue
                m[r, k] = pvt.margin(p, lim[(i_ss, c, t)])
                if not p.ok:
                    fails.append((k, r))
        fig, ax = plt.subplots(figsize=(max(8, 0.28 * len(cols) + 3), 0.3 * len(cells) + 2.2))
        span = np.nanmax(np.abs(m)) if np.isfinite(m).any() else 1.0
        im = ax.imshow(m, cmap="RdYlGn", vmin=-span, vmax=span, aspect="auto")
        for k, r in fails:
            ax.plot(k, r, "kx", ms=6)
        ax.set_yticks(range(len(cells)), cells, fontsize=7)
        ax.set_xticks(range(len(cols)), [f"{c} {t} {v:g}" for c, t, v in cols], rotation=90, fontsize=6)
        ax.set_title(f"margin over 4 n U_T (mV), I_SS = {pvt.label(i_ss)}; x: point fails")
        fig.colorbar(im, ax=ax, fraction=0.03)
        fig.tight_layout()
        path = os.path.join(out_dir, f"margins_{pvt.label(i_ss).replace(' ', '')}.png")
        fig.savefig(path, dpi=110)
        plt.close(fig)
        written.append(path)
    return written
