Own test inputs of the kit overlay (sintap/kit.py, tested by sintap/tests/test_kit.py). Each
`.lib` here is a short model file written for the tests, in the shape of the kit's varactor model
file: a subcircuit and its `.model dsubw d` card. They are not the kit's files.

- `installed.lib`: the card as the installed kit has it (vj = 0.1).
- `mended.lib`: the card with the correction already in (vj = 0.3357).
- `other_vj.lib`: a card with a vj that is neither (0.25): must fail.
- `no_card.lib`: no dsubw card at all: must fail.
- `two_cards.lib`: two dsubw cards: must fail.
