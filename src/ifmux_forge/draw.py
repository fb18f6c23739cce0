"""Write the cell's GDS through gdsfactory with the ihp-gdsfactory layer map."""

LAYER_NAMES = {
    "Activ": "Activdrawing", "GatPoly": "GatPolydrawing", "Cont": "Contdrawing", "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin", "Metal1.text": "Metal1text", "Via1": "Via1drawing", "Metal2": "Metal2drawing",
    "NWell": "NWelldrawing", "pSD": "pSDdrawing", "prBoundary": "prBoundaryboundary",
}

_pdk = None


def activate():
    """The machine-wide PDK variable names another kit, so we activate IHP's PDK object ourselves."""
    global _pdk
    if _pdk is None:
        import ihp

        ihp.PDK.activate()
        _pdk = ihp
    return _pdk


def layer_of(name):
    ihp = activate()
    return tuple(getattr(ihp.LAYER, LAYER_NAMES[name]))


def write_gds(cell, path):
    import gdsfactory as gf

    activate()
    component = gf.Component(name=cell.name)
    kcl = component.kcl
    for shape in cell.shapes:
        component.shapes(kcl.layer(*layer_of(shape.layer))).insert(shape.rect)
        if shape.layer == "Metal1" and shape.net in cell.directions:
            component.shapes(kcl.layer(*layer_of("Metal1.pin"))).insert(shape.rect)
    for text, x, y in cell.labels:
        component.add_label(text, position=(x / 1000, y / 1000), layer=layer_of("Metal1.text"))
    path.parent.mkdir(parents=True, exist_ok=True)
    component.write_gds(str(path), with_metadata=False)
