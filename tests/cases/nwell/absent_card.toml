# The include names a card that does not exist
[spice]
include = [
    "tests/cases/nwell/absent.spice",
]
