#!/usr/bin/env python3
"""Generates doc/layout.png from build/layout/div2_4g.gds (run `make layout-plot`)."""

import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "div2_4g.gds"
PNG = ROOT / "doc" / "layout.png"


def png_text(path, fields):
    """Adds tEXt chunks after the PNG's header chunk."""
    data = path.read_bytes()
    header_end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    chunks = b""
    for key, value in fields.items():
        body = key.encode("latin-1") + b"\0" + value.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body
        chunks += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    path.write_bytes(data[:header_end] + chunks + data[header_end:])


def main():
    if not GDS.exists():
        sys.exit(f"{GDS.relative_to(ROOT)} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.add_missing_layers()
    view.zoom_fit()
    view.save_image(str(PNG), 600, 1400)
    png_text(PNG, {
        "Software": "doc/layout_plot.py, which generated this image with KLayout",
        "Source": "build/layout/div2_4g.gds from make layout (drawn layout, all levels)",
    })
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
