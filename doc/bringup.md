# Ikadro bring-up

## 1 Description

The bring-up firmware starts the clock generator and moves it between multiplication factors through the register bus alone, as SoC firmware does. It writes, reads and waits on the reference clock and never sees the DCO. A write takes one reference cycle and a read takes none. The registers and their fields are those of Ikadro logic, section 7.

The firmware reads STATUS once a reference cycle while it waits, and every wait ends after a fixed count of cycles. A lock counts when the lock flag (STATUS bit 15) is read set after it has been read clear, and it is confirmed by 64 further reads with the flag set. The flag reads clear from the cycle after a write of N, BAND or GAIN that starts a move, so a lock of the old N never ends a wait. ERROR is sticky and is cleared by writing 1 to a bit. The firmware reads it after each step, reports every bit set by name and writes the word it read back to clear it.

## 2 Sequence

The register writes are listed below in order.

| Step | Register | Value | Action | Then |
|---|---|---|---|---|
| 1 | `rst` | 5 cycles | Reset | |
| 1 | N | 0x0010 | N = 16 at the end of calibration | |
| 1 | CTRL | 0x0100 | Automatic operation: power-up, oscillation check, calibration of N = 8 to 16, move to N | Lock flag within 20000 cycles |
| 2 | N | 8 to 16 | Move | Lock flag within 1000 cycles |
| 3 | N | 0x0007, 0x0011 | N outside 8 to 16, refused | Request bit, N unchanged, lock held for 64 reads |
| 3 | BAND | override bit, top enabled band b, override band b + 1 | Override beyond the top enabled band, with b the band in use, refused | Request bit, BAND unchanged, lock held for 64 reads |
| 4 | BAND | 0x7B00 | Top enabled band lowered to 123 at the N in use | Lock flag within 1000 cycles |
| 4 | N | 0x0010 | N = 16 with the band lowered | Lock flag or run-out bit, within 2000 cycles |
| 4 | BAND | 0x7F00 | Top enabled band restored | Lock flag at N = 16 within 1000 cycles |
| every | ERROR | bits read | Flags cleared | |

Step 2 moves from 16 to 8, back to 16 and on to 12, and then from 12 to every other N and back, 19 moves in all. The band of step 4 is the highest band of the ss DCO table whose frequency at fine 255 lies below 3.8 GHz. That is band 123 at 3.759 GHz, so no enabled band reaches 16 × 250 MHz = 4.0 GHz at ss. The same band is written at every corner.

## 3 Results

The figures below come from `make bringup` at 7d1742b, which runs the firmware on the loop model without noise, with each corner's parameters made from the logic bench's DCO tables (the model bench's schematic block runs). Cycles are reference cycles from the write to the read that saw the lock flag.

| Figure | tt | ss | ff |
|---|---|---|---|
| Power-up, CTRL write to lock flag | 1945 | 1993 | 1979 |
| Moves of N, 19 in all | 73 each | 73, and 109 for 12 to 15 | 73, and 109 for 12 to 13 |
| ERROR after power-up and after every move | none | none | none |
| Refused writes of N = 7 and 17 and of the override | request bit, lock held | request bit, lock held | request bit, lock held |
| Band 123 at fine 255 | 5.930 GHz | 3.759 GHz | 9.398 GHz |
| N = 16 with the top enabled band at 123 | lock, 73 | no lock in 2000, run-out read 46 cycles after the write | lock, 73 |
| Relock at N = 16 after BAND is restored | 73 | 72 | 73 |

The three corners take 0.2 s of CPU together.

## 4 Test

`make test-bringup` runs the same firmware at tt, ss and ff. After every reference cycle its harness records the DCO's advance since the last reference edge, together with the lock flag and N as the firmware would read them. The test fails when any of the following holds:

- a move of N, or the write that restores BAND, does not bring the lock flag back within 200 reference cycles;
- in any of the 64 cycles from the flag's return the flag is clear or the DCO does not advance N cycles to within half a cycle;
- STATUS reads lock with the DCO off N in any cycle, the cycles just after a change of N included;
- at ss the run-out bit is not read or the flag is read at N = 16 with the band lowered, and at tt or ff the loop does not lock there;
- a refused write is not flagged in the request bit, changes its register or drops lock;
- a DCO table cannot be read or a parameter file cannot be written.

The test also runs its checks on made-up records with a known answer. It takes 0.2 s of CPU.
