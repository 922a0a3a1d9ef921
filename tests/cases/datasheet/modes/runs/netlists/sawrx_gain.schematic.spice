* gain schematic
