/* Inner loop of Plant.word: one clk_word of latch decisions with the proportional path */
#include <math.h>
#include <stdint.h>

#define SAMPLES_PER_RING 4
#define RINGS_PER_WORD 8
#define HALF (2 * SAMPLES_PER_RING)

/* photocurrent at data time x (UI) on the bit-centre levels, with linear edges */
static double current(const double *centre, long length, double x, double flat, double slope)
{
    double bit = floor(x);
    double offset = x - bit - 0.5;
    long index = (long)bit % length;
    if (index < 0)
        index += length;
    double level = centre[index];
    double reach = (fabs(offset) - flat) * slope;
    if (reach > 0) {
        long other = offset > 0 ? (index + 1) % length : (index + length - 1) % length;
        level += (centre[other] - level) * (reach < 1 ? reach : 1);
    }
    return level;
}

/*
 * decided[0..64]: data samples at even k, edge samples at odd k, and the
 * next word's first data sample at k = 64. held[0..1] are the net votes of
 * the last two ring periods, updated in place. Returns the phase after the
 * word, in UI.
 */
double plant_word(const double *centre, long length, double tau, double spacing, double gain,
                  double lag, long *held, const double *margin, const double *wander,
                  double flat, double slope, double sj_amplitude, double sj_radians_per_ui,
                  double sj_phase, unsigned char *decided)
{
    double start = tau;
    for (int period = 0; period < RINGS_PER_WORD; period++) {
        double step = spacing / (1 + gain * ((1 - lag) * held[1] + lag * held[0])) / 2;
        /* sinusoidal jitter moves little within one ring period */
        double base = tau - sj_amplitude * sin(sj_phase + sj_radians_per_ui * (tau - start));
        int first = HALF * period;
        long net = 0;
        for (int k = period == 0 ? first : first + 1; k <= first + HALF; k++) {
            double x = base + (k - first) * step + wander[k];
            decided[k] = current(centre, length, x, flat, slope) > margin[k];
            if (!(k & 1) && k > first && decided[k - 2] != decided[k])
                net += decided[k - 1] == decided[k] ? 1 : -1;
        }
        tau += HALF * step;
        held[0] = held[1];
        held[1] = net;
    }
    return tau;
}

/*
 * count words at fixed codes. margin and wander hold 65 values a word. The
 * phase (UI) and time (s) advance in place. Each word's eight demultiplexer
 * banks come back in banks[8 * word + line], bit c the line's sample in ring
 * period c of the word (Q0 the earliest), and its period in period[word].
 */
void plant_words(const double *centre, long length, long count, double *tau, double *time,
                 double spacing, double gain, double lag, long *held, const double *margin,
                 const double *wander, double flat, double slope, double sj_amplitude,
                 double sj_hz, double ui, uint8_t *banks, double *period)
{
    const double two_pi = 6.283185307179586;
    unsigned char decided[HALF * RINGS_PER_WORD + 1];
    for (long word = 0; word < count; word++) {
        double end = plant_word(centre, length, *tau, spacing, gain, lag, held,
                                margin + 65 * word, wander + 65 * word, flat, slope, sj_amplitude,
                                two_pi * sj_hz * ui, two_pi * sj_hz * *time, decided);

        /* line k samples on ring phase k, so its sample in period c is decided[8c + k] */
        for (int line = 0; line < HALF; line++) {
            uint8_t bank = 0;
            for (int ring = 0; ring < RINGS_PER_WORD; ring++)
                bank |= (uint8_t)(decided[HALF * ring + line] << ring);
            banks[HALF * word + line] = bank;
        }
        period[word] = (end - *tau) * ui;
        *time += period[word];
        *tau = fmod(end, (double)length);
        if (gain == 0) {
            held[0] = 0;
            held[1] = 0;
        }
    }
}
