class SlateError(Exception):
    """A failure that names what went wrong and where; nothing is written to lib/."""


class KitError(SlateError):
    pass


class SessionError(SlateError):
    pass


class MeasureError(SlateError):
    pass
