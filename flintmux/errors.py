"""One exception type for every user-facing failure: one line, what and how to fix."""


class FlowError(Exception):
    """A missing tool, kit file, bad cell name or failed flow step.

    The message is one line naming what is wrong and how to fix it; the CLI
    prints it as ``flintmux: error: <message>`` and exits 2, never a traceback.
    """
