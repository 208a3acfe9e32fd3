"""The project's own errors.

Every error class of ucpad derives from UcpadError. The command line turns a UcpadError
into one line naming the stage, the cell, the net and the file the message gives; any
other exception is a defect of the code and keeps its traceback.
"""


class UcpadError(Exception):
    """An input, a run or a figure that the project rejects; the message names the cell,
    the net and the file where it has them."""


class InputError(UcpadError):
    """A stage's input file is missing, garbled or does not match what the kit or an
    earlier stage says it should be; the message names the file."""
