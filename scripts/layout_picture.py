# KLayout batch script: klayout -zz -r scripts/layout_picture.py -rd gds=IN.gds -rd png=OUT.png -rd lyp=LAYERS.lyp
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
