description = """
Case paragraph on the pins,
over two lines.
"""

[[pin]]
name = "VIN"
type = "supply"
level = "3.3 V"
function = "Case supply"

[[pin]]
name = "VOUT"
type = "output"
level = "2.5 V"
function = "Case output"

[[pin]]
name = "GND"
type = "ground"
level = "0 V"
function = "Case ground"

[[pin]]
name = "VOUT"
type = "analog input"
level = "0.8 V"
function = "Case reference"

[[pin]]
name = "EN"
type = "input"
level = "VIN or GND"
function = "Case pin EN"

[[pin]]
name = "TRIM0"
type = "input"
level = "VIN or GND"
function = "Case pin TRIM0"

[[pin]]
name = "TRIM1"
type = "input"
level = "VIN or GND"
function = "Case pin TRIM1"

[[pin]]
name = "TRIM2"
type = "input"
level = "VIN or GND"
function = "Case pin TRIM2"

[[pin]]
name = "TRIM3"
type = "input"
level = "VIN or GND"
function = "Case pin TRIM3"

[[pin]]
name = "TRIM4"
type = "input"
level = "VIN or GND"
function = "Case pin TRIM4"
