* No device models: the hand-made pad holds a behavioural source, a resistor and capacitors
.temp 25
