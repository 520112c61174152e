# Horam layout plot style
import klayout.lay as lay

# layers drawn, bottom first: name, GDS layer, fill colour, stipple
LAYERS = [
    ("NWell", "31/0", 0xDCEFDC, 0),
    ("ThickGateOx", "44/0", 0xF5E6C4, 0),
    ("pSD", "14/0", 0xD070D0, 1),
    ("Activ", "1/0", 0x2E9E3E, 0),
    ("GatPoly", "5/0", 0xD02020, 0),
    ("Cont", "6/0", 0x000000, 0),
    ("Metal1", "8/0", 0x3050E0, 5),
    ("Metal2", "10/0", 0xC0A000, 9),
    ("Metal3", "30/0", 0x8040C0, 13),
    ("Metal4", "50/0", 0x20A0A0, 9),
    ("caption", "255/0", 0x000000, 1),
]


def open_view(source, text_size):
    """A white view of the GDS with labels shown; returns the view and its cell view index."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text_size))
    view.set_config("text-font", "1")
    return view, view.load_layout(source, False)


def colour_layers(view):
    view.clear_layers()
    for name, spec, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = spec
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = stipple != 0
        node.width = 1
        view.insert_layer(view.end_layers(), node)
