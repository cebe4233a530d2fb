"""Hand sizing of the neuron"""


class SizingError(RuntimeError):
    pass
