import re
import subprocess


class DeckError(Exception):
    pass


def fill(template, fields):
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in re.sub(r"(?m)^\*.*$", "", text):
        raise DeckError(f"{template.name} keeps a field that was not filled")
    return text


def run(folder, name, text, fatal):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], stdout=handle, stderr=subprocess.STDOUT, cwd=folder)
    output = log.read_text(errors="replace")
    found = fatal.search(output)
    if done.returncode or found:
        reason = found.group(0).strip() if found else f"exit {done.returncode}"
        raise DeckError(f"{name} failed ({reason}), see {log}")
    return output



def code_sweep(table, vdd):
    """ngspice lines that set each 6-bit code of lane_codes.sp's VREF, pull-down and pull-up sources in turn
    and print VREF and both pad currents to the file table."""
    lines = []
    for code in range(64):
        for bit in range(6):
            level = vdd * ((code >> bit) & 1)
            lines += [f"alter vc{bit} dc = {level}", f"alter vp{bit} dc = {level}", f"alter vu{bit} dc = {level}"]
        lines += ["op", f"let vref{code} = v(vref_b)", f"let down{code} = i(vpad_down)",
                  f"let up{code} = i(vpad_up)", f"print vref{code} down{code} up{code} >> {table}"]
    return lines
