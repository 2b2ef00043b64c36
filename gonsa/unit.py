# the transistor unit of the tables, the sizing, the schematics and the layouts: two fingers with the source
# strip in the middle
FINGER_WIDTH = 5.0
FINGERS = 2
