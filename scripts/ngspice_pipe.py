import os
import subprocess

MARK = "@@ready@@"


class SpiceError(Exception):
    pass


def command_setting():
    """Run folder, header, netlist, supply, temperature and corner that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                os.environ.get("SIGNOFF_CORNER", "unnamed"))
    except (KeyError, ValueError) as err:
        raise SpiceError(f"sign-off environment incomplete: {err}") from None


# One ngspice process driven command by command, so that a search keeps its mismatch draw.
class Session:
    def __init__(self, deck, folder, log_name="ngspice.log", timeout=600):
        self.timeout = timeout
        self.log = open(os.path.join(folder, log_name), "w")
        self.proc = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set num_threads=1")

    def command(self, line):
        """Send one command; return the lines that ngspice printed for it."""
        if self.proc.poll() is not None:
            raise SpiceError(f"ngspice has ended (exit {self.proc.returncode})")
        self.proc.stdin.write(f"{line}\necho {MARK}\n")
        self.proc.stdin.flush()
        self.log.write(f"> {line}\n")
        lines = []
        while True:
            text = self.proc.stdout.readline()
            if not text:
                raise SpiceError(f"ngspice ended during: {line}")
            self.log.write(text)
            if text.strip().endswith(MARK) and "echo" not in text:
                break
            lines.append(text.rstrip("\n"))
        for text in lines:
            low = text.lower()
            if "error" in low or "singular" in low or "timestep too small" in low:
                raise SpiceError(f"{line}: {text.strip()}")
        return lines

    def value(self, expression):
        """The real value of one expression at the present operating point."""
        for text in self.command(f"print {expression}"):
            if "=" in text:
                try:
                    return float(text.split("=", 1)[1].split()[0])
                except ValueError as err:
                    raise SpiceError(f"cannot read {expression}: {text.strip()}") from err
        raise SpiceError(f"ngspice printed no value for {expression}")

    def close(self):
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=30)
        except (OSError, subprocess.TimeoutExpired):
            self.proc.kill()
        self.log.close()
