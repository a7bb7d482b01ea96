name = "sizes"
kind = "analog"
kit = "sky130"

[library]
cells = ["session_base", "session_wider", "session_longer", "builds_base", "builds_wider", "builds_longer"]
layout = "build/tests/sizes/*/gds/{cell}.gds"
schematic = "build/tests/sizes/*/{cell}.spice"
parasitics = "rc"
