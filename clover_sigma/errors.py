class CharacterisationError(Exception):
    """A run, a measure or an input that makes a result worthless."""


class InputError(CharacterisationError):
    """A file that is missing or cannot be read."""
