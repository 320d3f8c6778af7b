# devarc_core snapshot: a small PNG of the layout for the documentation (klayout -zz -r layout/snapshot.py)
import pya

view = pya.LayoutView()
view.load_layout("build/gds/devarc_core.gds", "sg13g2")
view.max_hier()
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.add_missing_layers()
view.zoom_fit()
view.save_image("doc/devarc_core_layout.png", 560, 1000)
print("wrote doc/devarc_core_layout.png")
