"""Writes a GDS file whose one top cell holds no shape."""

import sys

import klayout.db as kdb

layout = kdb.Layout()
layout.create_cell("empty_top")
layout.write(sys.argv[1])
