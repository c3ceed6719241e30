// notch-relay transmitter AMI model

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <exception>
#include <new>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "notch_tx_tables.h"

namespace {

constexpr int slices = 30;
constexpr int pre_max = 4;
constexpr int post_max = 8;
constexpr double measured_bit_time = 40e-12;
constexpr double bit_time_tolerance = 0.01;
constexpr double whole_sample_tolerance = 1e-6;

struct ModelError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Setting {
    std::string root = "notch_tx";
    int pre = notch_tx_tables::default_pre_slices;
    int post = notch_tx_tables::default_post_slices;
    const notch_tx_tables::Corner *corner = &notch_tx_tables::corners[0];
};

struct Instance {
    bool ready = false;
    std::vector<double> weights;
    std::vector<double> history;
    std::vector<double> work;
    std::string parameters_out;
    std::string message;
};

std::string format(const char *pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char *pattern, ...)
{
    char text[512];
    va_list arguments;
    va_start(arguments, pattern);
    std::vsnprintf(text, sizeof text, pattern, arguments);
    va_end(arguments);
    return text;
}

class ParameterReader {
public:
    explicit ParameterReader(const char *text) : text_(text ? text : "") {}

    Setting read()
    {
        Setting setting;
        std::set<std::string> seen;

        // Read the root
        skip_space();
        expect('(', "'(' to open the parameter tree");
        setting.root = atom("the root name");

        // Read each (name value) pair
        for (;;) {
            skip_space();
            if (peek() == ')') {
                ++position_;
                break;
            }
            if (peek() == '\0')
                fail("the parameter tree is not closed with ')'");
            expect('(', "'(' to open a parameter");
            std::string name = atom("a parameter name");
            std::string value = atom(("a value for " + name).c_str());
            skip_space();
            expect(')', ("')' after the one value of " + name).c_str());
            if (!seen.insert(name).second)
                throw ModelError("parameter " + name + " is given twice");
            apply(setting, name, value);
        }

        skip_space();
        if (peek() != '\0')
            fail("text follows the closing ')' of the parameter tree");
        return setting;
    }

private:
    char peek() const { return text_[position_]; }

    void skip_space()
    {
        while (peek() == ' ' || peek() == '\t' || peek() == '\n' || peek() == '\r')
            ++position_;
    }

    [[noreturn]] void fail(const std::string &what) const
    {
        throw ModelError(format("malformed parameter string at character %zu: %s", position_, what.c_str()));
    }

    void expect(char wanted, const char *what)
    {
        if (peek() != wanted)
            fail(std::string("expected ") + what);
        ++position_;
    }

    std::string atom(const char *what)
    {
        skip_space();
        std::string value;
        if (peek() == '"') {
            std::size_t close = position_ + 1;
            while (text_[close] != '"' && text_[close] != '\0')
                ++close;
            if (text_[close] != '"')
                fail(std::string("unterminated string in ") + what);
            value.assign(text_ + position_ + 1, close - position_ - 1);
            position_ = close + 1;
        } else {
            std::size_t start = position_;
            while (peek() != '\0' && peek() != '(' && peek() != ')' && peek() != '"' && peek() != ' '
                   && peek() != '\t' && peek() != '\n' && peek() != '\r')
                ++position_;
            value.assign(text_ + start, position_ - start);
        }
        if (value.empty())
            fail(std::string("expected ") + what);
        return value;
    }

    static int integer(const std::string &name, const std::string &value, int low, int high)
    {
        char *end = nullptr;
        errno = 0;
        long number = std::strtol(value.c_str(), &end, 10);
        if (errno != 0 || end == value.c_str() || *end != '\0')
            throw ModelError(name + " " + value + " is not an integer");
        if (number < low || number > high)
            throw ModelError(format("%s %s is out of its range %d to %d", name.c_str(), value.c_str(), low, high));
        return static_cast<int>(number);
    }

    static void apply(Setting &setting, const std::string &name, const std::string &value)
    {
        if (name == "pre_slices") {
            setting.pre = integer(name, value, 0, pre_max);
        } else if (name == "post_slices") {
            setting.post = integer(name, value, 0, post_max);
        } else if (name == "corner") {
            setting.corner = nullptr;
            for (const auto &corner : notch_tx_tables::corners)
                if (value == corner.name)
                    setting.corner = &corner;
            if (!setting.corner) {
                std::string known;
                for (int index = 0; index < notch_tx_tables::corner_count; ++index)
                    known += std::string(index ? ", " : "") + notch_tx_tables::corners[index].name;
                throw ModelError("corner " + value + " is not one of " + known);
            }
        } else {
            throw ModelError("unknown parameter " + name + ", the model takes pre_slices, post_slices and corner");
        }
    }

    const char *text_;
    std::size_t position_ = 0;
};

int samples_per_ui(double sample_interval, double bit_time)
{
    if (!(std::isfinite(bit_time) && std::fabs(bit_time / measured_bit_time - 1) <= bit_time_tolerance))
        throw ModelError(format("bit time %g ps is not 40 ps within 1 %%; the response was measured at 25 GBd",
                                bit_time * 1e12));
    if (!(std::isfinite(sample_interval) && sample_interval > 0))
        throw ModelError(format("sample interval %g ps is not a positive time", sample_interval * 1e12));
    double ratio = bit_time / sample_interval;
    long count = std::lround(ratio);
    if (count < 1 || std::fabs(ratio - count) > whole_sample_tolerance * count)
        throw ModelError(format("the bit time of %g ps is not a whole number of %g ps samples", bit_time * 1e12,
                                sample_interval * 1e12));
    return static_cast<int>(count);
}

// Step response of the stored impulse at time, linear between the table's samples and held past its end
double step_at(const std::vector<double> &step, double time)
{
    double position = time / notch_tx_tables::sample_interval;
    if (position < 0)
        return 0.0;
    std::size_t index = static_cast<std::size_t>(position);
    if (index + 1 >= step.size())
        return step.back();
    double fraction = position - index;
    return step[index] + fraction * (step[index + 1] - step[index]);
}

// Filter of one setting on the simulator's grid, each weight the impulse times the sample interval
std::vector<double> filter_weights(const Setting &setting, double sample_interval, int ui_samples)
{
    const notch_tx_tables::Corner &corner = *setting.corner;

    // Integrate the stored impulse
    std::vector<double> step(corner.size);
    double sum = 0.0;
    for (long index = 0; index < corner.size; ++index) {
        sum += corner.impulse[index] * notch_tx_tables::sample_interval;
        step[index] = sum;
    }

    // Resample the step and difference it once on the new grid
    double span = (corner.size - 1) * notch_tx_tables::sample_interval;
    long count = static_cast<long>(std::ceil(span / sample_interval - whole_sample_tolerance)) + 1;
    std::vector<double> impulse(count);
    double previous = 0.0;
    for (long index = 0; index < count; ++index) {
        double current = step_at(step, index * sample_interval);
        impulse[index] = current - previous;
        previous = current;
    }

    // Apply the taps, with the main one UI after the pre-cursor and the post-cursor one UI after the main
    int main = slices - setting.pre - setting.post;
    std::vector<double> weights(count + 2 * ui_samples, 0.0);
    for (long index = 0; index < count; ++index) {
        weights[index] -= setting.pre * impulse[index] / slices;
        weights[index + ui_samples] += main * impulse[index] / slices;
        weights[index + 2 * ui_samples] -= setting.post * impulse[index] / slices;
    }
    return weights;
}

// Convolve in place, with the input of earlier calls in front of the first sample
void convolve(const std::vector<double> &weights, const double *earlier, std::size_t earlier_size,
              std::vector<double> &work, double *signal, std::size_t size)
{
    work.assign(earlier, earlier + earlier_size);
    work.insert(work.end(), signal, signal + size);
    std::size_t taps = weights.size();
    for (std::size_t index = 0; index < size; ++index) {
        std::size_t end = earlier_size + index;
        std::size_t reach = end + 1 < taps ? end + 1 : taps;
        double sum = 0.0;
        for (std::size_t tap = 0; tap < reach; ++tap)
            sum += weights[tap] * work[end - tap];
        signal[index] = sum;
    }
}

void initialize(Instance &instance, double *impulse_matrix, long row_size, long aggressors,
                double sample_interval, double bit_time, const char *parameters_in)
{
    Setting setting = ParameterReader(parameters_in).read();
    instance.parameters_out = "(" + setting.root + ")";

    if (!impulse_matrix)
        throw ModelError("no impulse matrix was given");
    if (row_size < 1 || aggressors < 0)
        throw ModelError(format("an impulse matrix of %ld samples and %ld aggressors is empty", row_size, aggressors));
    int ui_samples = samples_per_ui(sample_interval, bit_time);

    // Build the filter and run every row through it
    instance.weights = filter_weights(setting, sample_interval, ui_samples);
    for (long row = 0; row <= aggressors; ++row)
        convolve(instance.weights, nullptr, 0, instance.work, impulse_matrix + row * row_size,
                 static_cast<std::size_t>(row_size));
    instance.history.assign(instance.weights.size() - 1, 0.0);
    instance.ready = true;

    instance.message = format("notch_tx: corner %s, pre_slices %d, post_slices %d, %d samples a UI of %g ps, "
                              "filter of %zu samples",
                              setting.corner->name, setting.pre, setting.post, ui_samples, bit_time * 1e12,
                              instance.weights.size());
}

}

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    static char no_memory[] = "notch_tx: out of memory";
    static char no_handle[] = "notch_tx: no memory handle was given";
    static char no_output[] = "";

    if (msg)
        *msg = no_memory;
    if (AMI_parameters_out)
        *AMI_parameters_out = no_output;
    if (!AMI_memory_handle) {
        if (msg)
            *msg = no_handle;
        return 0;
    }
    *AMI_memory_handle = nullptr;

    Instance *instance = new (std::nothrow) Instance;
    if (!instance)
        return 0;
    *AMI_memory_handle = instance;

    long status = 1;
    try {
        initialize(*instance, impulse_matrix, row_size, aggressors, sample_interval, bit_time, AMI_parameters_in);
    } catch (const std::exception &error) {
        status = 0;
        instance->ready = false;
        instance->message = std::string("notch_tx: ") + error.what();

        // Zero the impulse, because some simulators ignore the return code and would show an ideal transmitter
        if (impulse_matrix && row_size > 0 && aggressors >= 0)
            std::memset(impulse_matrix, 0, sizeof(double) * row_size * (aggressors + 1));
    }

    if (instance->parameters_out.empty())
        instance->parameters_out = "(notch_tx)";
    if (AMI_parameters_out)
        *AMI_parameters_out = &instance->parameters_out[0];
    if (msg)
        *msg = &instance->message[0];
    return status;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    (void)clock_times;
    Instance *instance = static_cast<Instance *>(AMI_memory);
    if (!instance || !wave || wave_size < 0)
        return 0;
    if (AMI_parameters_out)
        *AMI_parameters_out = &instance->parameters_out[0];

    // Zero the wave of an instance whose AMI_Init failed, for the same reason as its impulse
    if (!instance->ready) {
        std::memset(wave, 0, sizeof(double) * wave_size);
        return 0;
    }

    try {
        std::size_t size = static_cast<std::size_t>(wave_size);
        std::vector<double> &history = instance->history;
        convolve(instance->weights, history.data(), history.size(), instance->work, wave, size);

        // Keep the latest inputs for the next call
        const std::vector<double> &work = instance->work;
        std::copy(work.end() - history.size(), work.end(), history.begin());
    } catch (const std::exception &) {
        return 0;
    }
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Instance *>(AMI_memory);
    return 1;
}

}
