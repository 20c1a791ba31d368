include = "signoff/implant-6m78.limits.toml"

# the test bridge, for signoff extract alone
[library]
cells = ["rectifier_implant_6m78"]
layout = "build/bridge/{cell}.gds"
schematic = "build/bridge/{cell}.spice"
parasitics = "rc"
extracted = ""

[[cell]]
name = "rectifier_implant_6m78"
ports = "RFP RFN VOUT VSS"
