# =============================================================================
# plot.py                             layout pictures for the documents
# =============================================================================

import sys

import klayout.lay as lay

CELLS = ["svma", "integrator1"]
SIZE = 900


def main():
    for cell in CELLS:
        view = lay.LayoutView()
        view.load_layout(f"build/layout/{cell}.gds")
        view.max_hier()
        view.zoom_fit()
        view.save_image(f"doc/{cell}_layout.png", SIZE, SIZE)
    return 0


if __name__ == "__main__":
    sys.exit(main())
