import argparse
import os
import zlib
from pathlib import Path

import klayout.lay as lay

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {1, 5, 8, 10, 30, 31, 128}  # Activ, GatPoly, Metal1 to Metal3, NWell, PolyRes
NOTE = "Made by layout/plot_core.py from build/gds/iliref_core.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(description="PNG of the core's layout in the kit's colours")
    parser.add_argument("gds", nargs="?", default="build/gds/iliref_core.gds")
    parser.add_argument("png", nargs="?", default="doc/iliref_core_layout.png")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(KIT_LAYERS))
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = properties.source_layer in SHOWN and properties.source_datatype == 0
        layer.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)

    # The note goes into the PNG as a tEXt chunk, before IEND.
    path = Path(args.png)
    data = path.read_bytes()
    payload = b"Comment\x00" + NOTE.encode()
    chunk = len(payload).to_bytes(4, "big") + b"tEXt" + payload
    chunk += zlib.crc32(b"tEXt" + payload).to_bytes(4, "big")
    end = data.rindex(b"IEND") - 4
    path.write_bytes(data[:end] + chunk + data[end:])
    print(f"{path}: {path.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
