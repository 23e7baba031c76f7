LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# drawing, pin and label purposes of each routing layer, with the LEF name
METALS = {
    "li": ("li1", (67, 20), (67, 16), (67, 5)),
    "met1": ("met1", (68, 20), (68, 16), (68, 5)),
    "met2": ("met2", (69, 20), (69, 16), (69, 5)),
    "met3": ("met3", (70, 20), (70, 16), (70, 5)),
    "met4": ("met4", (71, 20), (71, 16), (71, 5)),
}
