"""Worker slots from GNU make's jobserver, so that a target can use cores that make leaves idle."""

import os
import stat


class JobServerError(RuntimeError):
    pass


def auth_of(makeflags):
    """The last --jobserver-auth (or the older --jobserver-fds) word among the options of MAKEFLAGS, or None.
    make escapes only blanks in MAKEFLAGS and puts variable assignments after a lone --."""
    found = None
    for word in (makeflags or "").split():
        if word == "--":
            break
        for option in ("--jobserver-auth=", "--jobserver-fds="):
            if word.startswith(option):
                found = word[len(option):]
    return found


class JobServer:
    """Tokens of make's named-pipe jobserver (GNU make 4.4 and later). The process that make started
    already holds one slot; each token taken from the pipe is one more worker, and the very byte that
    was read goes back when that worker ends."""

    def __init__(self, path):
        self.path = path
        try:
            if not stat.S_ISFIFO(os.stat(path).st_mode):
                raise JobServerError(f"make's jobserver {path} is not a named pipe")
            # a descriptor of our own, so that no blocking flag of make's is changed
            self.fd = os.open(path, os.O_RDWR | os.O_NONBLOCK)
        except OSError as error:
            raise JobServerError(f"make's jobserver {path} cannot be opened ({error.strerror})") from None
        self.held = []

    @classmethod
    def from_environment(cls, environ=None):
        """The jobserver that MAKEFLAGS names, or None with the reason where there is none to use."""
        environ = os.environ if environ is None else environ
        auth = auth_of(environ.get("MAKEFLAGS"))
        if auth is None:
            return None, "MAKEFLAGS names no jobserver"
        if not auth.startswith("fifo:"):
            # the anonymous pipe of older makes reaches only commands marked recursive
            return None, f"make's jobserver {auth!r} is not a named pipe"
        return cls(auth[len("fifo:"):]), None

    def fileno(self):
        return self.fd

    def take(self):
        """One more slot if a token is free now; never waits."""
        try:
            token = os.read(self.fd, 1)
        except (BlockingIOError, InterruptedError):
            return False
        if len(token) != 1:
            return False
        self.held.append(token)
        return True

    def give_back(self):
        os.write(self.fd, self.held.pop())

    def close(self):
        """Every token still held goes back before the pipe is closed."""
        try:
            while self.held:
                self.give_back()
        finally:
            os.close(self.fd)
