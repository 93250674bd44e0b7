import signal
import threading

SIGNALS = (signal.SIGINT, signal.SIGTERM)


# A BaseException, as KeyboardInterrupt is, because the handler raises it inside any code, and
# liberty-parser turns every Exception of its parse into its own error.
class Stopped(BaseException):
    """A sweep ended by a signal; what was cached before it stays."""

    def __init__(self, signal_name):
        super().__init__(signal_name)
        self.signal_name = signal_name


def _raise_stop(signum, frame):
    raise Stopped(signal.Signals(signum).name)


def _handle(handler):
    if threading.current_thread() is not threading.main_thread():
        return {}
    return {number: signal.signal(number, handler) for number in SIGNALS}


def stop_on_signals():
    """Turn SIGINT and SIGTERM into Stopped in the main thread; returns the handlers it replaced."""
    return _handle(_raise_stop)


def note_signals(noted):
    """Append the name of each SIGINT and SIGTERM to noted instead; returns the handlers it replaced."""
    return _handle(lambda signum, frame: noted.append(signal.Signals(signum).name))


def restore_signals(previous):
    for number, handler in previous.items():
        signal.signal(number, handler)
