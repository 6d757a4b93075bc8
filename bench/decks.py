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
