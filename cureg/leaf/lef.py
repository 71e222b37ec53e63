"""LEF abstract of a row cell, from the same geometry that is drawn."""

from pathlib import Path

from .draw import pins, shapes

DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}


def write_lef(source, rules, path):
    u = rules.units
    um = rules.grid
    width = source["width_sites"] * u(rules.s("site_width"))
    height = u(rules.s("row_height"))
    vdd, vss = rules.s("rail", "vdd"), rules.s("rail", "vss")
    metal = [(x0, y0, x1, y1) for name, x0, y0, x1, y1 in shapes(source, rules) if name == "Metal1"]
    strips = {}
    for item in source["wires"] + source["strips"]:
        strips.setdefault(item["net"], []).append((item["x0"], item["y0"], item["x1"], item["y1"]))
    pin_shapes = pins(source, rules)

    def rect(box):
        x0, y0, x1, y1 = box
        return f"        RECT {x0 * um:.3f} {y0 * um:.3f} {x1 * um:.3f} {y1 * um:.3f} ;"

    name = source["cell"]
    lines = [f"MACRO {name}",
             "  CLASS CORE ;",
             "  ORIGIN 0 0 ;",
             f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {width * um:.3f} BY {height * um:.3f} ;",
             "  SYMMETRY X Y ;",
             f"  SITE {rules.s('site')} ;"]
    covered = set()
    for port in source["ports"]:
        direction = DIRECTION[source["directions"][port]]
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {direction} ;")
        if port == vdd:
            lines.append("    USE POWER ;")
        elif port == vss:
            lines.append("    USE GROUND ;")
        else:
            lines.append("    USE SIGNAL ;")
        if port in (vdd, vss):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        lines.append("      LAYER Metal1 ;")
        boxes = pin_shapes.get(port, []) + strips.get(port, [])
        for box in dict.fromkeys(boxes):
            lines.append(rect(box))
            covered.add(box)
        lines.append("    END")
        lines.append(f"  END {port}")
    rest = [box for box in metal if box not in covered]
    if rest:
        lines += ["  OBS", "    LAYER Metal1 ;"] + [rect(box) for box in rest] + ["  END"]
    lines.append(f"END {name}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
                                    + lines + ["", "END LIBRARY", ""]))
    return path
