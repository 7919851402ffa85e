# ==================================================================================================
# gds_case.py  GDS records for the layout test cases
# ==================================================================================================
import struct

STAMP = struct.pack(">12H", 2026, 1, 1, 0, 0, 0, 2026, 1, 1, 0, 0, 0)


def real8(value):
    """GDSII eight-byte real of a positive value (excess-64 exponent of 16, 56-bit mantissa)."""
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2**56).to_bytes(7, "big")


def record(kind, data=b""):
    return struct.pack(">HH", 4 + len(data), kind) + data


def string(kind, text):
    data = text.encode()
    return record(kind, data + b"\0" * (len(data) % 2))


def boundary(layer, datatype, x1, y1, x2, y2):
    """A rectangle, corners in database units."""
    return [record(0x0800), record(0x0D02, struct.pack(">h", layer)),
            record(0x0E02, struct.pack(">h", datatype)),
            record(0x1003, struct.pack(">10i", x1, y1, x2, y1, x2, y2, x1, y2, x1, y1)),
            record(0x1100)]


def library(cells):
    """The bytes of a library CASE of cells {name: records}, 1 nm database unit, TOP last."""
    data = [record(0x0002, struct.pack(">H", 600)), record(0x0102, STAMP), string(0x0206, "CASE"),
            record(0x0305, real8(0.001) + real8(1e-9))]
    for name in sorted(cells, key=lambda cell: cell == "TOP"):
        data += [record(0x0502, STAMP), string(0x0606, name)] + cells[name] + [record(0x0700)]
    data.append(record(0x0400))
    return b"".join(data)
