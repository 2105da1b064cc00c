# Render build/layout/ota.gds to doc/ota_layout.png with the kit's layer colours
# run by: tclsh scripts/layout.tcl --png doc/ota_layout.png
import os
import klayout.db as db
import klayout.lay as lay

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
print("wrote", png)
