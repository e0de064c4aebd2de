# Small PNG of a drawn block, for the datasheet (run by `make layout-png`).
# KLayout runs it: klayout -zz -rd gds=... -rd out=... -rd lyp=... -r layout/plot_layout.py
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.load_layer_props(lyp)  # noqa: F821
view.max_hier()
view.zoom_fit()
view.save_image(out, 800, 800)  # noqa: F821
